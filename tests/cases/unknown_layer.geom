# ----------------------------------------------------------------------------
# unknown_layer.geom    strap on a layer the kit lacks
# ----------------------------------------------------------------------------
exit    out
finger  a      a1     -20   10
finger  b      b1      20   10
finger  sense  sense    0   10
finger  rep    rep      0  -10
wire    grid   out    Metal9  10  1
source  a      a1     grid  1
source  b      b1     grid  1
source  sense  sense  grid  1
source  rep    rep    grid  1
