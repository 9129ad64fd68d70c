* OLKA stand-in: three leaves switch into a load while a fourth holds on the same foot
.lib cornerMOSlv.lib mos_tt
.temp 25
.include cells.spice
.param vdd=1.2 side=1 fix=0 cload=0.3p chold=1f tedge=0.1n lfoot=1.30u

* side=1 starts with every Z high, three leaves then get A=B=0 and the fourth holds A=1 B=0
* side=0 is the mirror, every Z low, three get A=B=1 and the fourth holds A=0 B=1
* fix=1 drives the keeper gates from an inverter inside the leaf

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
EHALF half 0 vdd 0 0.5

* one foot, three switching leaves, one holding leaf
XF p q vdd vss sk_foot lf={lfoot}
.if (fix == 1)
XS1 as as p q zs1 vdd vss sk_leaf_inv
XS2 as as p q zs2 vdd vss sk_leaf_inv
XS3 as as p q zs3 vdd vss sk_leaf_inv
XH ah bh p q zh vdd vss sk_leaf_inv
.else
XS1 as as p q zs1 vdd vss sk_leaf
XS2 as as p q zs2 vdd vss sk_leaf
XS3 as as p q zs3 vdd vss sk_leaf
XH ah bh p q zh vdd vss sk_leaf
.endif

* loads
CS1 zs1 0 {cload}
CS2 zs2 0 {cload}
CS3 zs3 0 {cload}
CH zh 0 {chold}

* inputs
VAS as 0 pwl(0 {vdd*side} 2n {vdd*side} {2n+tedge} {vdd*(1-side)})
VAH ah 0 {vdd*side}
VBH bh 0 pwl(0 {vdd*side} 0.5n {vdd*side} {0.5n+tedge} {vdd*(1-side)})

.control
set num_threads=1
set tstep = 2p
set tstop = 14n
tran $tstep $tstop
meas tran qmax max v(q) from=1.9n to=$tstop
meas tran pmin min v(p) from=1.9n to=$tstop
meas tran xhmax max v(xh.x_) from=1.9n to=$tstop
meas tran xhmin min v(xh.x_) from=1.9n to=$tstop
meas tran zhmax max v(zh) from=1.9n to=$tstop
meas tran zhmin min v(zh) from=1.9n to=$tstop
meas tran zhstart find v(zh) at=1.9n
meas tran zhend find v(zh) at=$tstop
meas tran tzs when v(zs1)=v(half) cross=1
echo "RESULT qmax $&qmax"
echo "RESULT pmin $&pmin"
echo "RESULT xhmax $&xhmax"
echo "RESULT xhmin $&xhmin"
echo "RESULT zhmax $&zhmax"
echo "RESULT zhmin $&zhmin"
echo "RESULT zhstart $&zhstart"
echo "RESULT zhend $&zhend"
echo "RESULT tzs $&tzs"
quit
.endc
.end
