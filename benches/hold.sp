* hold: hold noise margin of one cell at the settled SramVSS of the sleeping array

vdd vdd 0 {vdd}
vdda vdda vdd 0
vcell vcell 0 {vdd}
.csparam supply = {vdd}

* sleep asserted, wordlines held low and bitlines at vdd
* In sleep the column's precharge only holds each bitline at vdd, so one kit
* buffer does that here for every bitline, and one more holds every wordline low.
xbsleep sleep vdd vdd 0 sg13g2_buf_2
xbwl wl 0 vdd 0 sg13g2_buf_2
xbbl bl vdd vdd 0 sg13g2_buf_2

* generator with the array's leakage on SramVSS
xbias sleep sramvss bias_ok vdd vdda 0 biasgen
vload sramvss_load sramvss 0

* Array stand-in. Each load cell has the devices of sixteen bit cells as sixteen
* fingers, so it keeps the cell's W and L per finger and its mismatch averages
* as sixteen cells do. The full array costs about ten times more to solve and
* took minutes to converge at ss. Its sizes must follow cells/bitcell.sp.
.subckt holdload bl blb wl vdd vssm vss
xpd0 q  qb vssm vss sg13_lv_nmos w=4.8u l=0.13u ng=16
xpd1 qb q  vssm vss sg13_lv_nmos w=4.8u l=0.13u ng=16
xpg0 bl  wl q  vss sg13_lv_nmos w=2.4u l=0.13u ng=16
xpg1 blb wl qb vss sg13_lv_nmos w=2.4u l=0.13u ng=16
xpu0 q  qb vdd vdd sg13_lv_pmos w=2.4u l=0.50u ng=16
xpu1 qb q  vdd vdd sg13_lv_pmos w=2.4u l=0.50u ng=16
.ends holdload

xload0 bl bl wl vdda sramvss_load 0 holdload
xload1 bl bl wl vdda sramvss_load 0 holdload
xload2 bl bl wl vdda sramvss_load 0 holdload
xload3 bl bl wl vdda sramvss_load 0 holdload
xload4 bl bl wl vdda sramvss_load 0 holdload
xload5 bl bl wl vdda sramvss_load 0 holdload
xload6 bl bl wl vdda sramvss_load 0 holdload
xload7 bl bl wl vdda sramvss_load 0 holdload
xload8 bl bl wl vdda sramvss_load 0 holdload
xload9 bl bl wl vdda sramvss_load 0 holdload
xload10 bl bl wl vdda sramvss_load 0 holdload
xload11 bl bl wl vdda sramvss_load 0 holdload
xload12 bl bl wl vdda sramvss_load 0 holdload
xload13 bl bl wl vdda sramvss_load 0 holdload
xload14 bl bl wl vdda sramvss_load 0 holdload
xload15 bl bl wl vdda sramvss_load 0 holdload

* checkerboard, each storage node tied to the rail it holds
* A held cell sits within microvolts of these rails, so every leakage path of
* the cell still flows into SramVSS, and the load has one DC state. Left
* bistable, the load cells made the operating point fail at tt and ss.
vhigh0 xload0.q vdda 0
vlow0 xload0.qb sramvss_load 0
vhigh1 xload1.qb vdda 0
vlow1 xload1.q sramvss_load 0
vhigh2 xload2.q vdda 0
vlow2 xload2.qb sramvss_load 0
vhigh3 xload3.qb vdda 0
vlow3 xload3.q sramvss_load 0
vhigh4 xload4.q vdda 0
vlow4 xload4.qb sramvss_load 0
vhigh5 xload5.qb vdda 0
vlow5 xload5.q sramvss_load 0
vhigh6 xload6.q vdda 0
vlow6 xload6.qb sramvss_load 0
vhigh7 xload7.qb vdda 0
vlow7 xload7.q sramvss_load 0
vhigh8 xload8.q vdda 0
vlow8 xload8.qb sramvss_load 0
vhigh9 xload9.qb vdda 0
vlow9 xload9.q sramvss_load 0
vhigh10 xload10.q vdda 0
vlow10 xload10.qb sramvss_load 0
vhigh11 xload11.qb vdda 0
vlow11 xload11.q sramvss_load 0
vhigh12 xload12.q vdda 0
vlow12 xload12.qb sramvss_load 0
vhigh13 xload13.qb vdda 0
vlow13 xload13.q sramvss_load 0
vhigh14 xload14.q vdda 0
vlow14 xload14.qb sramvss_load 0
vhigh15 xload15.qb vdda 0
vlow15 xload15.q sramvss_load 0

* cell under test beside the array, on its own supply and drivers
xcell blt blt wlt vcell vssm 0 bitcell
xbwlt wlt 0 vcell 0 sg13g2_buf_2
xbblt blt vcell vcell 0 sg13g2_buf_2

* The butterfly holds the cell's vssm at the settled SramVSS with vhold. Left on
* the clamp, the half-cell's crowbar current near its trip point would lift the
* rail and the curves would no longer belong to the settled level.
vhold vssm 0 0

* one node forced through 1 ohm, the other path opened to 1e18 ohm
vforceq forceq 0 0
rforceq forceq xcell.q 1e18
vforceqb forceqb 0 0
rforceqb forceqb xcell.qb 1e18

* starting guesses for the live reference
.nodeset v(sramvss)=0.4 v(xbias.vn)=0.3 v(xbias.vp)={vdd-0.33} v(xbias.vg)={vdd-0.5}
.nodeset v(xbias.vx)={vdd-0.06} v(xbias.start)={vdd} v(xbias.timer)={vdd}

.control
set wr_singlescale
set wr_vecnames

* settled sleep level
* The operating point is solved at 80 C and carried to the corner's temperature
* by a DC sweep. Solved directly at 0 or 25 C, gmin and source stepping failed
* for most samples, although the reference alone converges there.
let corner_temp = $temp
let temp_step = (corner_temp - 80) / 16
save v(sramvss) v(xbias.a1) v(xbias.a2) v(xbias.g1) v(xbias.g2) i(vload) @n.xbias.xptat.nsg13_lv_pmos[ids]
+ v(xcell.q) v(xcell.qb)
dc temp 80 $&corner_temp $&temp_step
let ref = @n.xbias.xptat.nsg13_lv_pmos[ids]
wrdata hold_op.txt v(sramvss) v(xbias.a1) v(xbias.a2) ref
let last = length(v(sramvss)) - 1
let sramvss_v = v(sramvss)[last]
let a1_v = v(xbias.a1)[last]
let a2_v = v(xbias.a2)[last]
let g1_v = v(xbias.g1)[last]
let g2_v = v(xbias.g2)[last]
let array_na = 1e9 * i(vload)[last]
let ref_na = 1e9 * ref[last]
print sramvss_v a1_v a2_v g1_v g2_v array_na ref_na

* Butterfly at that level. The generator is switched off first: it no longer
* bears on the cell, and each sweep would otherwise start from a fresh
* operating point of the whole circuit.
let step = (supply - sramvss_v) / 200
set settled = $&sramvss_v
set step = $&step
alter vdd dc = 0
alter vhold dc = $settled
alter rforceq = 1
dc vforceq $settled $&supply $step
wrdata butterfly_a.txt v(xcell.q) v(xcell.qb)
alter rforceq = 1e18
alter rforceqb = 1
dc vforceqb $settled $&supply $step
wrdata butterfly_b.txt v(xcell.q) v(xcell.qb)
.endc

.end
