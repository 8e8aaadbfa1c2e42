* Column periphery DC test: gd_precharge and gd_colmux4 (${title})
* Netlists: ${netlists}. VDD = ${vdd} V, T = ${temp} C.
* Precharge: on-resistance (PCHB = 0, BL held at VDD/2), off leakage (PCHB = VDD, BL = 0), and
* the BL voltage reached ${tcheck} after PCHB falls, from BL = 0 V, with CBL = ${cbl} on BL.
* Mux: for each path i, SELi = VDD and the other SELs = 0; BLi at VDD_s, DL held at VDD_s - 0.1
* (Ron = 0.1 V / I at the low end, VDD_s = 0.1, and near mid-rail, VDD_s = 0.6); the unselected
* bitlines held at VDD with DL at 0 V measure the off-isolation (leakage into DL).
${libs}
.temp ${temp}
.include gd_precharge.spice
.include gd_colmux4.spice
.param vdd=${vdd}

VDD vdd 0 {vdd}
* precharge, DC on: BL forced to VDD/2
XP1 bl1 pchb1 vdd 0 gd_precharge
VPG1 pchb1 0 0
VB1 bl1 0 {vdd/2}
* precharge, DC off: BL forced to 0 V
XP2 bl2 pchb2 vdd 0 gd_precharge
VPG2 pchb2 0 {vdd}
VB2 bl2 0 0
* precharge, transient from BL = 0 V into CBL
XP3 bl3 pchb3 vdd 0 gd_precharge
VPG3 pchb3 0 PWL(0 {vdd} 100p {vdd} 120p 0)
CBL bl3 0 ${cbl}
.ic v(bl3)=0

${mux}

.control
set noaskquit
op
let r_pch = (${vdd} - ${vdd}/2) / abs(i(vb1))
let ioff_pch = abs(i(vb2))
print r_pch ioff_pch
${muxprint}
tran 2p ${tstop} uic
meas tran v_bl_tcheck find v(bl3) at=${tcheck_abs}
meas tran t_pch90 trig v(pchb3) val=${vhalf} fall=1 targ v(bl3) val=${v90} rise=1
echo "sim_done = 1"
.endc
.end
