# ----------------------------------------------------------------------------
# array_swapped.geom    eight-unit array, a1 and b1 swapped
# ----------------------------------------------------------------------------

exit    out

# fingers
finger  dummy  d1       -36   10
finger  dummy  d1       -34   10
finger  b      b1       -26   10
finger  b      b1       -24   10
finger  a      a1       -16   10
finger  a      a1       -14   10
finger  sense  sense     -5   10
finger  rep    rep        5   10
finger  b      b2        14   10
finger  b      b2        16   10
finger  a      a2        24   10
finger  a      a2        26   10
finger  dummy  d2        34   10
finger  dummy  d2        36   10
finger  dummy  d3       -36  -10
finger  dummy  d3       -34  -10
finger  a      a3       -26  -10
finger  a      a3       -24  -10
finger  b      b3       -16  -10
finger  b      b3       -14  -10
finger  rep    rep       -5  -10
finger  sense  sense      5  -10
finger  b      b4        14  -10
finger  b      b4        16  -10
finger  a      a4        24  -10
finger  a      a4        26  -10
finger  dummy  d4        34  -10
finger  dummy  d4        36  -10

# row straps to a centre exit
wire    top    out    Metal3     20   4
wire    bot    out    Metal3     20   4

# sources, half of each split unit in each row
source  b      b1     top    1
source  a      a1     top    1
source  sense  sense  top    0.5
source  sense  sense  bot    0.5
source  rep    rep    top    0.5
source  rep    rep    bot    0.5
source  b      b2     top    1
source  a      a2     top    1
source  a      a3     bot    1
source  b      b3     bot    1
source  b      b4     bot    1
source  a      a4     bot    1
