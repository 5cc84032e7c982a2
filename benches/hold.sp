* hold: hold noise margin of one cell at the settled SramVSS of the sleeping array

vdd vdd 0 {vdd}
vdda vdda vdd 0
vcell vcell 0 {vdd}
.csparam supply = {vdd}

* Gmin stepping in factors of 2 rather than 10. With the default, 2 of 30
* samples at tt failed gmin and source stepping alike.
.option gminfactor=2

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

* Checkerboard, half the load cells with q high. A nodeset left the cells at
* their metastable point, so each high node takes 10 uA from vwrite's control,
* which returns to vdda through the on pull-up, and the first sweep takes it
* to zero.
vwrite write 0 0
gwrite0 0 xload0.q write 0 10u
gwrite1 0 xload1.qb write 0 10u
gwrite2 0 xload2.q write 0 10u
gwrite3 0 xload3.qb write 0 10u
gwrite4 0 xload4.q write 0 10u
gwrite5 0 xload5.qb write 0 10u
gwrite6 0 xload6.q write 0 10u
gwrite7 0 xload7.qb write 0 10u
gwrite8 0 xload8.q write 0 10u
gwrite9 0 xload9.qb write 0 10u
gwrite10 0 xload10.q write 0 10u
gwrite11 0 xload11.qb write 0 10u
gwrite12 0 xload12.q write 0 10u
gwrite13 0 xload13.qb write 0 10u
gwrite14 0 xload14.q write 0 10u
gwrite15 0 xload15.qb write 0 10u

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

.control
set wr_singlescale
set wr_vecnames

* settled sleep level, the last point of the release sweep
dc vwrite 1 0 -0.1
let last = length(v(sramvss)) - 1
let sramvss_v = v(sramvss)[last]
let a1_v = v(xbias.a1)[last]
let a2_v = v(xbias.a2)[last]
let g1_v = v(xbias.g1)[last]
let g2_v = v(xbias.g2)[last]
let array_na = 1e9 * i(vload)[last]
print sramvss_v a1_v a2_v g1_v g2_v array_na
wrdata states.txt v(xload0.q) v(xload0.qb) v(xload1.q) v(xload1.qb) v(xload2.q) v(xload2.qb) v(xload3.q) v(xload3.qb) v(xload4.q) v(xload4.qb) v(xload5.q) v(xload5.qb) v(xload6.q) v(xload6.qb) v(xload7.q) v(xload7.qb) v(xload8.q) v(xload8.qb) v(xload9.q) v(xload9.qb) v(xload10.q) v(xload10.qb) v(xload11.q) v(xload11.qb) v(xload12.q) v(xload12.qb) v(xload13.q) v(xload13.qb) v(xload14.q) v(xload14.qb) v(xload15.q) v(xload15.qb)

* Butterfly at that level. The generator and the load are switched off first:
* they no longer bear on the cell, and each sweep would otherwise start from a
* fresh operating point of the whole circuit.
let step = (supply - sramvss_v) / 200
set settled = $&sramvss_v
set step = $&step
alter vdd dc = 0
alter vwrite dc = 0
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
