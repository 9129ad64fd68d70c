* OLKA stand-in: keeper Ioff and stack Ion of one leaf at the invariant's bias, on a shared foot
.lib cornerMOSlv.lib mos_tt
.temp 25
.include cells.spice
.param vdd=1.2 side=1 neighbours=0 lfoot=1.30u

* side=1 is the pull-up write against the pull-down keeper on Q, side=0 the mirror
* neighbours=0 leaves the foot to the target, 1 adds three leaves driven to the old state,
* 2 adds three keepers biased like the target's

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0
XF p q vdd vss sk_foot lf={lfoot}

* target keeper, x_ at VDD/2 and Z at its held level
XMNK xk zk q vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPK xk zk p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
VXK xk 0 {vdd/2}
VZK zk 0 {vdd*side}

* writing stacks, each on its own node at VDD/2
XMPA xu wu pu vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPB pu wu vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNA xd wd nd vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB nd wd vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
VXU xu 0 {vdd/2}
VXD xd 0 {vdd/2}
VWU wu 0 {vdd*(1-side)}
VWD wd 0 {vdd*(1-side)}

* neighbours
.if (neighbours == 1)
XN1 nin nin p q zn1 vdd vss sk_leaf
XN2 nin nin p q zn2 vdd vss sk_leaf
XN3 nin nin p q zn3 vdd vss sk_leaf
VNIN nin 0 {vdd*side}
.elseif (neighbours == 2)
XMNK1 xa za q vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPK1 xa za p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNK2 xa za q vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPK2 xa za p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNK3 xa za q vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPK3 xa za p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
VXA xa 0 {vdd/2}
VZA za 0 {vdd*side}
.endif

.control
set num_threads=1
set samples = 1
let n = 1
while n <= $samples
  setseed $&n
  reset
  op
  echo "SAMPLE $&n $&v(vdd) $&i(vxk) $&i(vxu) $&i(vxd) $&v(p) $&v(q)"
  let n = n + 1
end
quit
.endc
.end
