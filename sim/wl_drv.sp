* Wordline driver bench: ${title}
* The input (ME dot, or the CMOS NAND4 output A) is high (row deselected) until t1, falls to its
* selected level (0 V) at t1 and returns at t2. The driver drives ${ncol} columns of wordline
* (spice.row_load, far end ${far}). Delays: input 50 % of its swing to the far end of the
* wordline crossing VDD/2. wl_hi / wl_lo: the far end at the end of the selected / deselected
* windows; i_vdd_*: mean VDD current in the settled windows. Filled by guidedot/bench/wldrv.py.
${libs}
.temp ${temp}
.option rshunt=1e12
.include ${cell}.spice
VDD vdd 0 ${vdd}
VIN in 0 pwl(0 ${vin_hi} ${t1} ${vin_hi} ${t1e} 0 ${t2} 0 ${t2e} ${vin_hi})
${fixture}
${load}
.control
set noaskquit
tran 2p ${tstop}
meas tran t_sel trig v(in) val=${vin_mid} fall=1 targ v(${far}) val=${vhalf} rise=1
meas tran t_desel trig v(in) val=${vin_mid} rise=1 targ v(${far}) val=${vhalf} fall=1
meas tran wl_hi find v(${far}) at=${t_selq}
meas tran wl_lo find v(${far}) at=${tstop}
meas tran wl_lo0 find v(${far}) at=${t1}
meas tran i_vdd_sel avg i(vdd) from=${t_selq0} to=${t_selq}
meas tran i_vdd_desel avg i(vdd) from=${t_idle0} to=${t1}
echo "sim_done = 1"
.endc
.end
