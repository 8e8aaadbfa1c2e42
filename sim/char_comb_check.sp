* Direct check of one Liberty arc: ${title}
* One copy of the cell with its bias fixture (as the decoder benches bias it); the related input
* makes one edge, a linear ramp of ${ramp} s from ${t0} (its 20-80 % transition is the table's
* index_1); the output drives a ${load} F capacitor (index_2). The deck reports the two 50 %
* crossing times; the test takes their difference. Written by tests/test_41_liberty.py, apart
* from guidedot/views/liberty.py's characterization decks.
${libs}
.temp ${temp}
* kpex keeps capacitor-only nets: a 1 Tohm shunt gives them a DC path
.option rshunt=1e12
${includes}

VIN in 0 pwl(0 ${v0} ${t0} ${v0} ${t0e} ${v1})
CLOAD out 0 ${load}
${fixture}

.control
set noaskquit
tran 2p ${tstop}
meas tran t_in when v(in)=${vin50} ${idir}=1
meas tran t_out when v(out)=${vout50} ${odir}=1
echo "sim_done = 1"
.endc
.end
