* OLKA stand-in: DC write of one leaf on a shared foot with three neighbours
.lib cornerMOSlv.lib mos_tt
.temp 25
.include cells.spice
.param vdd=1.2 side=1 shared=1 rin=1 lfoot=1.30u
.param ta={1-side} tb={1-side} na={side} nb={side}

* side=1 writes the target up (A=B=0 against the pull-down keeper on Q), side=0 writes it down
* ta, tb, na and nb are the inputs of the target and the neighbours as fractions of vdd
* rin=1e15 leaves the neighbours' inputs effectively open

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* one foot and the target
XF p q vdd vss sk_foot lf={lfoot}
XT at bt p q zt vdd vss sk_leaf

* Neighbours with shared=0 sit on their own floating P and Q, so the target has the foot to itself
.if (shared == 1)
XN1 an bn p q zn1 vdd vss sk_leaf
XN2 an bn p q zn2 vdd vss sk_leaf
XN3 an bn p q zn3 vdd vss sk_leaf
.else
XN1 an bn pn qn zn1 vdd vss sk_leaf
XN2 an bn pn qn zn2 vdd vss sk_leaf
XN3 an bn pn qn zn3 vdd vss sk_leaf
.endif

* inputs
VAT at 0 {vdd*ta}
VBT bt 0 {vdd*tb}
VNA na 0 {vdd*na}
VNB nb 0 {vdd*nb}
RNA na an {rin}
RNB nb bn {rin}

* every leaf starts in the target's old state
.nodeset v(xt.x_)={vdd*(1-side)} v(zt)={vdd*side}
.nodeset v(xn1.x_)={vdd*(1-side)} v(zn1)={vdd*side}
.nodeset v(xn2.x_)={vdd*(1-side)} v(zn2)={vdd*side}
.nodeset v(xn3.x_)={vdd*(1-side)} v(zn3)={vdd*side}

.control
set num_threads=1
set samples = 1
let n = 1
while n <= $samples
  setseed $&n
  reset
  op
  echo "SAMPLE $&n $&v(vdd) $&v(xt.x_) $&v(zt) $&v(p) $&v(q) $&v(xn1.x_) $&v(zn1) $&v(an) $&v(bn)"
  let n = n + 1
end
quit
.endc
.end
