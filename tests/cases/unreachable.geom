# ----------------------------------------------------------------------------
# unreachable.geom    sense tap strap joined to nothing
# ----------------------------------------------------------------------------
exit    out
finger  a      a1     -20   10
finger  b      b1      20   10
finger  sense  sense    0   10
finger  rep    rep      0  -10
wire    grid   out    Metal2  10  1
wire    stap   stop   Metal2  60  1
source  a      a1     grid  1
source  b      b1     grid  1
source  sense  sense  stap  1
source  rep    rep    grid  1
