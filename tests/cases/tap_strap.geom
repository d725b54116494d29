# ----------------------------------------------------------------------------
# tap_strap.geom    two units a channel on one grid node, Kelvin taps
# ----------------------------------------------------------------------------
# The channel 1 units sit on grid, the channel 2 units 2 squares of Metal1
# away. The sense tap is 60 squares of Metal2 and two Via1 cuts, the replica
# sits on grid itself. Fingers are placed so that every centroid is at 0,0.

exit    out

# fingers
finger  a      a1     -20   10
finger  a      a2      20  -10
finger  b      b1      20   10
finger  b      b2     -20  -10
finger  sense  sense   -5   10
finger  sense  sense    5  -10
finger  rep    rep      5   10
finger  rep    rep     -5  -10
finger  dummy  d1     -30   10

# common return, 0.5 squares of TopMetal2
wire    grid   out    TopMetal2  10  20

# channel 2 strap
wire    bnode  grid   Metal1      2   1

# sense tap
wire    stap   stop   Metal2     60   1
via     stop   grid   Via1        2

# sources
source  a      a1     grid       1
source  a      a2     grid       0.25
source  a      a2     grid       0.75
source  b      b1     bnode      1
source  b      b2     bnode      1
source  sense  sense  stap       1
source  rep    rep    grid       1
