# Safety bench: ME-NAND4 decoder slice

Generated at commit 59cd158 by `make safety` (guidedot/bench/safety.py, decks in sim/); do not edit by hand.

Inputs (sha1 of the bench code, decks, netlists, kit models and ngspice): `02dd455bb58e926abca06c56f167d7ce2811ffb5`

Circuit: views/cdl/<dut>.cdl + gd_febias.cdl (IREF = 20 and 150 uA into MREF, mirrored into MSINK with W ratio 1.35) + gd_clamp.cdl, or VCL tied to VSS ("no clamp"); `(kpex)` rows: the same three cells extracted (build/pex/<cell>.spice, klayout-pex 2.5D), with the clamp only. Loads on DOT: `rc` = 200 ohm + 60 fF; `row64` = 64-column wordline (8-section RC ladder, per column 0.544 fF bit-cell gate (measured, typ) + 0.100 fF Metal3, 0.42 ohm; estimate in guidedot/bench/spice.py).
Corners: typ = mos_tt + hbt_typ 25 C, slow = mos_ss + hbt_wcs 125 C, fast = mos_ff + hbt_bcs -40 C; every corner at the four supply limits VDD 1.08/1.32 V x VCC_RP 1.08/1.32 V.
Stimulus: all 16 input combinations with the sink on (3 ns each, 50 ps edges), the sink switched off/on at a selected and at a deselected dot, all 16 again with the sink off (floating dot, MKEEP only); plus the DC steady state of all 32 states.

Limits (SG13G2_os_process_spec.pdf, section 3.1, p. 19 of 26): BVceo >= 1.4 V, BVebo >= 1.0 V. The model card (sg13g2_hbt_mod.lib, npn13G2) carries its own vce_max = 1.6 V, vbe_max = 1.6 V, vbc_max = 5.1 V; those are the spec's typical BVceo / BVebo (1.6 V), not its minimum, and ngspice does not enforce them, so the bench checks the process-spec minimum values.
Bias range: IREF = 20 uA is the weakest sink (highest dot, worst reverse Vbe), IREF = 150 uA the operating point of the decoder benches (report_me, Liberty, vectors: lowest dot high, highest currents). Every stated level is the worst over both.

## Worst case per corner (max over both DUTs, IREF 20 and 150 uA, four supply corners and both loads)

| corner | clamp | Vce max (V) | device | reverse Vbe max (V) | device | dot high min / max (V) | dot low max (V) | dot floating max (V) | dot min (V) | VCL DC / transient min..max (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | yes | 1.341 | gd_menand4_n1 xdut.Q0 VDD=1.32 VCC=1.32 IREF=150u | 0.559 | gd_menand4_n2 xdut.Q3 VDD=1.32 VCC=1.32 IREF=20u | 0.282 / 0.619 | 0.009 | 0.763 | -0.021 | 0.266..0.282 / 0.036..0.455 |
| typ | no (VCL=VSS) | 1.340 | gd_menand4_n1 xdut.Q0 VDD=1.32 VCC=1.32 IREF=150u | 0.932 | gd_menand4_n2 xdut.Q0 VDD=1.32 VCC=1.32 IREF=20u | 0.283 / 0.619 | 0.002 | 0.940 | -0.021 | 0.000..0.000 / 0.000..0.000 |
| slow | yes | 1.342 | gd_menand4_n1 (kpex) xdut.xpex.X1 VDD=1.32 VCC=1.32 IREF=150u | 0.838 | gd_menand4_n2 xdut.Q3 VDD=1.32 VCC=1.32 IREF=20u | 0.380 / 0.741 | 0.022 | 0.987 | -0.022 | 0.160..0.181 / -0.072..0.420 |
| slow | no (VCL=VSS) | 1.340 | gd_menand4_n1 xdut.Q0 VDD=1.32 VCC=1.32 IREF=150u | 1.072 | gd_menand4_n2 xdut.Q0 VDD=1.32 VCC=1.32 IREF=20u | 0.380 / 0.741 | 0.011 | 1.083 | -0.021 | 0.000..0.000 / 0.000..0.000 |
| fast | yes | 1.344 | gd_menand4_n1 xdut.Q0 VDD=1.32 VCC=1.32 IREF=150u | 0.380 | gd_menand4_n2 xdut.Q3 VDD=1.32 VCC=1.32 IREF=150u | 0.225 / 0.543 | 0.005 | 0.629 | -0.024 | 0.328..0.340 / 0.145..0.480 |
| fast | no (VCL=VSS) | 1.344 | gd_menand4_n1 xdut.Q0 VDD=1.32 VCC=1.32 IREF=150u | 0.822 | gd_menand4_n2 xdut.Q0 VDD=1.32 VCC=1.32 IREF=20u | 0.226 / 0.543 | 0.001 | 0.831 | -0.024 | 0.000..0.000 / 0.000..0.000 |

## The same per bias and netlist

| IREF (uA) | netlist | corner | clamp | Vce max (V) | reverse Vbe max (V) | dot high min / max (V) | dot low max (V) | dot floating max (V) |
|---|---|---|---|---|---|---|---|---|
| 20 | cdl | typ | yes | 1.330 | 0.559 | 0.326 / 0.619 | 0.006 | 0.763 |
| 20 | kpex | typ | yes | 1.330 | 0.511 | 0.326 / 0.619 | 0.009 | 0.763 |
| 150 | cdl | typ | yes | 1.341 | 0.559 | 0.282 / 0.569 | 0.001 | 0.763 |
| 150 | kpex | typ | yes | 1.339 | 0.506 | 0.282 / 0.569 | 0.001 | 0.763 |
| 20 | cdl | typ | no (VCL=VSS) | 1.330 | 0.932 | 0.326 / 0.619 | 0.002 | 0.940 |
| 150 | cdl | typ | no (VCL=VSS) | 1.340 | 0.932 | 0.283 / 0.569 | 0.001 | 0.940 |
| 20 | cdl | slow | yes | 1.330 | 0.838 | 0.429 / 0.741 | 0.012 | 0.987 |
| 20 | kpex | slow | yes | 1.330 | 0.795 | 0.429 / 0.741 | 0.022 | 0.987 |
| 150 | cdl | slow | yes | 1.341 | 0.838 | 0.380 / 0.677 | 0.001 | 0.987 |
| 150 | kpex | slow | yes | 1.342 | 0.795 | 0.380 / 0.677 | 0.001 | 0.987 |
| 20 | cdl | slow | no (VCL=VSS) | 1.331 | 1.072 | 0.429 / 0.741 | 0.011 | 1.083 |
| 150 | cdl | slow | no (VCL=VSS) | 1.340 | 1.072 | 0.380 / 0.677 | 0.001 | 1.083 |
| 20 | cdl | fast | yes | 1.330 | 0.380 | 0.262 / 0.543 | 0.003 | 0.629 |
| 20 | kpex | fast | yes | 1.329 | 0.340 | 0.262 / 0.543 | 0.005 | 0.629 |
| 150 | cdl | fast | yes | 1.344 | 0.380 | 0.226 / 0.504 | 0.001 | 0.629 |
| 150 | kpex | fast | yes | 1.339 | 0.331 | 0.225 / 0.504 | 0.001 | 0.629 |
| 20 | cdl | fast | no (VCL=VSS) | 1.330 | 0.822 | 0.262 / 0.543 | 0.001 | 0.831 |
| 150 | cdl | fast | no (VCL=VSS) | 1.344 | 0.822 | 0.226 / 0.504 | 0.001 | 0.831 |

## The clamp's benefit (worst reverse Vbe on a dotted emitter, all cases of the corner)

| corner | with gd_clamp (V) | VCL tied to VSS (V) | clamp lowers it by (V) | margin to BVebo 1.0 V with / without (V) |
|---|---|---|---|---|
| typ | 0.559 | 0.932 | 0.372 | 0.441 / 0.068 |
| slow | 0.838 | 1.072 | 0.234 | 0.162 / -0.072 |
| fast | 0.380 | 0.822 | 0.443 | 0.620 / 0.178 |

The worst reverse Vbe is set by the floating dot (EN low, sink off): the dot rises toward VDD - Vbe(keeper current) while a deselected follower's base sits at VCL (or VSS without the clamp). A VIOLATION row below is a case without the clamp (the comparison); the design is the slice with its clamp, and `make safety` fails only on those.

## Every case

| dut | corner | VDD | VCC | clamp | load | IREF (uA) | Vce max | rev. Vbe max | dot high min | dot low | dot floating max | safe | function |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gd_menand4_n1 | typ | 1.08 | 1.08 | yes | rc | 20 | 1.088 | 0.311 | 0.327 | 0.001 | 0.513 | ok | ok |
| gd_menand4_n1 | typ | 1.08 | 1.32 | yes | rc | 20 | 1.328 | 0.312 | 0.327 | 0.001 | 0.513 | ok | ok |
| gd_menand4_n1 | typ | 1.32 | 1.08 | yes | rc | 20 | 1.089 | 0.519 | 0.563 | 0.002 | 0.745 | ok | ok |
| gd_menand4_n1 | typ | 1.32 | 1.32 | yes | rc | 20 | 1.329 | 0.519 | 0.564 | 0.002 | 0.745 | ok | ok |
| gd_menand4_n1 | typ | 1.08 | 1.08 | yes | rc | 150 | 1.095 | 0.311 | 0.283 | 0.000 | 0.513 | ok | ok |
| gd_menand4_n1 | typ | 1.08 | 1.32 | yes | rc | 150 | 1.335 | 0.312 | 0.283 | 0.000 | 0.513 | ok | ok |
| gd_menand4_n1 | typ | 1.32 | 1.08 | yes | rc | 150 | 1.101 | 0.519 | 0.509 | 0.000 | 0.745 | ok | ok |
| gd_menand4_n1 | typ | 1.32 | 1.32 | yes | rc | 150 | 1.341 | 0.519 | 0.509 | 0.000 | 0.745 | ok | ok |
| gd_menand4_n1 | typ | 1.08 | 1.08 | yes | row64 | 20 | 1.090 | 0.315 | 0.327 | 0.000 | 0.513 | ok | ok |
| gd_menand4_n1 | typ | 1.08 | 1.32 | yes | row64 | 20 | 1.330 | 0.316 | 0.327 | 0.000 | 0.513 | ok | ok |
| gd_menand4_n1 | typ | 1.32 | 1.08 | yes | row64 | 20 | 1.090 | 0.524 | 0.563 | 0.001 | 0.745 | ok | ok |
| gd_menand4_n1 | typ | 1.32 | 1.32 | yes | row64 | 20 | 1.330 | 0.524 | 0.564 | 0.001 | 0.745 | ok | ok |
| gd_menand4_n1 | typ | 1.08 | 1.08 | yes | row64 | 150 | 1.097 | 0.315 | 0.283 | -0.000 | 0.513 | ok | ok |
| gd_menand4_n1 | typ | 1.08 | 1.32 | yes | row64 | 150 | 1.337 | 0.316 | 0.283 | -0.000 | 0.513 | ok | ok |
| gd_menand4_n1 | typ | 1.32 | 1.08 | yes | row64 | 150 | 1.100 | 0.524 | 0.509 | 0.000 | 0.745 | ok | ok |
| gd_menand4_n1 | typ | 1.32 | 1.32 | yes | row64 | 150 | 1.340 | 0.524 | 0.509 | 0.000 | 0.745 | ok | ok |
| gd_menand4_n1 | typ | 1.08 | 1.08 | no | rc | 20 | 1.089 | 0.677 | 0.327 | 0.000 | 0.685 | ok | ok |
| gd_menand4_n1 | typ | 1.08 | 1.32 | no | rc | 20 | 1.329 | 0.677 | 0.327 | 0.000 | 0.685 | ok | ok |
| gd_menand4_n1 | typ | 1.32 | 1.08 | no | rc | 20 | 1.090 | 0.913 | 0.564 | 0.001 | 0.921 | ok | ok |
| gd_menand4_n1 | typ | 1.32 | 1.32 | no | rc | 20 | 1.330 | 0.914 | 0.564 | 0.001 | 0.922 | ok | ok |
| gd_menand4_n1 | typ | 1.08 | 1.08 | no | rc | 150 | 1.095 | 0.677 | 0.283 | 0.000 | 0.685 | ok | ok |
| gd_menand4_n1 | typ | 1.08 | 1.32 | no | rc | 150 | 1.335 | 0.677 | 0.283 | 0.000 | 0.685 | ok | ok |
| gd_menand4_n1 | typ | 1.32 | 1.08 | no | rc | 150 | 1.100 | 0.913 | 0.509 | 0.000 | 0.921 | ok | ok |
| gd_menand4_n1 | typ | 1.32 | 1.32 | no | rc | 150 | 1.340 | 0.914 | 0.509 | 0.000 | 0.922 | ok | ok |
| gd_menand4_n1 | typ | 1.08 | 1.08 | no | row64 | 20 | 1.090 | 0.677 | 0.327 | 0.000 | 0.685 | ok | ok |
| gd_menand4_n1 | typ | 1.08 | 1.32 | no | row64 | 20 | 1.330 | 0.677 | 0.327 | 0.000 | 0.685 | ok | ok |
| gd_menand4_n1 | typ | 1.32 | 1.08 | no | row64 | 20 | 1.090 | 0.913 | 0.564 | 0.000 | 0.921 | ok | ok |
| gd_menand4_n1 | typ | 1.32 | 1.32 | no | row64 | 20 | 1.330 | 0.913 | 0.564 | 0.000 | 0.921 | ok | ok |
| gd_menand4_n1 | typ | 1.08 | 1.08 | no | row64 | 150 | 1.097 | 0.677 | 0.283 | 0.000 | 0.685 | ok | ok |
| gd_menand4_n1 | typ | 1.08 | 1.32 | no | row64 | 150 | 1.337 | 0.677 | 0.283 | 0.000 | 0.685 | ok | ok |
| gd_menand4_n1 | typ | 1.32 | 1.08 | no | row64 | 150 | 1.099 | 0.913 | 0.509 | 0.000 | 0.921 | ok | ok |
| gd_menand4_n1 | typ | 1.32 | 1.32 | no | row64 | 150 | 1.339 | 0.913 | 0.509 | 0.000 | 0.921 | ok | ok |
| gd_menand4_n1 | slow | 1.08 | 1.08 | yes | rc | 20 | 1.086 | 0.567 | 0.430 | 0.003 | 0.737 | ok | ok |
| gd_menand4_n1 | slow | 1.08 | 1.32 | yes | rc | 20 | 1.326 | 0.567 | 0.430 | 0.003 | 0.737 | ok | ok |
| gd_menand4_n1 | slow | 1.32 | 1.08 | yes | rc | 20 | 1.087 | 0.775 | 0.666 | 0.007 | 0.960 | ok | ok |
| gd_menand4_n1 | slow | 1.32 | 1.32 | yes | rc | 20 | 1.327 | 0.775 | 0.666 | 0.007 | 0.962 | ok | ok |
| gd_menand4_n1 | slow | 1.08 | 1.08 | yes | rc | 150 | 1.093 | 0.567 | 0.381 | 0.000 | 0.737 | ok | ok |
| gd_menand4_n1 | slow | 1.08 | 1.32 | yes | rc | 150 | 1.333 | 0.567 | 0.381 | 0.000 | 0.737 | ok | ok |
| gd_menand4_n1 | slow | 1.32 | 1.08 | yes | rc | 150 | 1.099 | 0.774 | 0.597 | 0.000 | 0.960 | ok | ok |
| gd_menand4_n1 | slow | 1.32 | 1.32 | yes | rc | 150 | 1.339 | 0.775 | 0.597 | 0.000 | 0.962 | ok | ok |
| gd_menand4_n1 | slow | 1.08 | 1.08 | yes | row64 | 20 | 1.090 | 0.574 | 0.430 | 0.001 | 0.737 | ok | ok |
| gd_menand4_n1 | slow | 1.08 | 1.32 | yes | row64 | 20 | 1.330 | 0.575 | 0.430 | 0.001 | 0.737 | ok | ok |
| gd_menand4_n1 | slow | 1.32 | 1.08 | yes | row64 | 20 | 1.089 | 0.784 | 0.666 | 0.002 | 0.960 | ok | ok |
| gd_menand4_n1 | slow | 1.32 | 1.32 | yes | row64 | 20 | 1.329 | 0.785 | 0.666 | 0.002 | 0.962 | ok | ok |
| gd_menand4_n1 | slow | 1.08 | 1.08 | yes | row64 | 150 | 1.097 | 0.574 | 0.381 | -0.000 | 0.737 | ok | ok |
| gd_menand4_n1 | slow | 1.08 | 1.32 | yes | row64 | 150 | 1.337 | 0.575 | 0.381 | -0.000 | 0.737 | ok | ok |
| gd_menand4_n1 | slow | 1.32 | 1.08 | yes | row64 | 150 | 1.101 | 0.784 | 0.597 | 0.000 | 0.960 | ok | ok |
| gd_menand4_n1 | slow | 1.32 | 1.32 | yes | row64 | 150 | 1.341 | 0.785 | 0.597 | 0.000 | 0.962 | ok | ok |
| gd_menand4_n1 | slow | 1.08 | 1.08 | no | rc | 20 | 1.087 | 0.812 | 0.430 | 0.002 | 0.822 | ok | ok |
| gd_menand4_n1 | slow | 1.08 | 1.32 | no | rc | 20 | 1.327 | 0.812 | 0.430 | 0.002 | 0.822 | ok | ok |
| gd_menand4_n1 | slow | 1.32 | 1.08 | no | rc | 20 | 1.086 | 1.035 | 0.666 | 0.004 | 1.042 | VIOLATION | ok |
| gd_menand4_n1 | slow | 1.32 | 1.32 | no | rc | 20 | 1.326 | 1.048 | 0.666 | 0.004 | 1.058 | VIOLATION | ok |
| gd_menand4_n1 | slow | 1.08 | 1.08 | no | rc | 150 | 1.093 | 0.812 | 0.381 | 0.000 | 0.822 | ok | ok |
| gd_menand4_n1 | slow | 1.08 | 1.32 | no | rc | 150 | 1.333 | 0.812 | 0.381 | 0.000 | 0.822 | ok | ok |
| gd_menand4_n1 | slow | 1.32 | 1.08 | no | rc | 150 | 1.098 | 1.035 | 0.597 | 0.000 | 1.042 | VIOLATION | ok |
| gd_menand4_n1 | slow | 1.32 | 1.32 | no | rc | 150 | 1.338 | 1.048 | 0.597 | 0.000 | 1.058 | VIOLATION | ok |
| gd_menand4_n1 | slow | 1.08 | 1.08 | no | row64 | 20 | 1.091 | 0.812 | 0.430 | 0.000 | 0.822 | ok | ok |
| gd_menand4_n1 | slow | 1.08 | 1.32 | no | row64 | 20 | 1.331 | 0.812 | 0.430 | 0.000 | 0.822 | ok | ok |
| gd_menand4_n1 | slow | 1.32 | 1.08 | no | row64 | 20 | 1.091 | 1.035 | 0.666 | 0.000 | 1.042 | VIOLATION | ok |
| gd_menand4_n1 | slow | 1.32 | 1.32 | no | row64 | 20 | 1.331 | 1.048 | 0.666 | 0.000 | 1.058 | VIOLATION | ok |
| gd_menand4_n1 | slow | 1.08 | 1.08 | no | row64 | 150 | 1.096 | 0.812 | 0.381 | 0.000 | 0.822 | ok | ok |
| gd_menand4_n1 | slow | 1.08 | 1.32 | no | row64 | 150 | 1.336 | 0.812 | 0.381 | 0.000 | 0.822 | ok | ok |
| gd_menand4_n1 | slow | 1.32 | 1.08 | no | row64 | 150 | 1.100 | 1.035 | 0.597 | 0.000 | 1.042 | VIOLATION | ok |
| gd_menand4_n1 | slow | 1.32 | 1.32 | no | row64 | 150 | 1.340 | 1.048 | 0.597 | 0.000 | 1.058 | VIOLATION | ok |
| gd_menand4_n1 | fast | 1.08 | 1.08 | yes | rc | 20 | 1.090 | 0.146 | 0.263 | 0.000 | 0.379 | ok | ok |
| gd_menand4_n1 | fast | 1.08 | 1.32 | yes | rc | 20 | 1.330 | 0.146 | 0.263 | 0.000 | 0.379 | ok | ok |
| gd_menand4_n1 | fast | 1.32 | 1.08 | yes | rc | 20 | 1.090 | 0.350 | 0.500 | 0.001 | 0.615 | ok | ok |
| gd_menand4_n1 | fast | 1.32 | 1.32 | yes | rc | 20 | 1.330 | 0.350 | 0.500 | 0.001 | 0.615 | ok | ok |
| gd_menand4_n1 | fast | 1.08 | 1.08 | yes | rc | 150 | 1.097 | 0.146 | 0.226 | 0.000 | 0.379 | ok | ok |
| gd_menand4_n1 | fast | 1.08 | 1.32 | yes | rc | 150 | 1.337 | 0.146 | 0.226 | 0.000 | 0.379 | ok | ok |
| gd_menand4_n1 | fast | 1.32 | 1.08 | yes | rc | 150 | 1.104 | 0.349 | 0.457 | 0.000 | 0.615 | ok | ok |
| gd_menand4_n1 | fast | 1.32 | 1.32 | yes | rc | 150 | 1.344 | 0.350 | 0.457 | 0.000 | 0.615 | ok | ok |
| gd_menand4_n1 | fast | 1.08 | 1.08 | yes | row64 | 20 | 1.090 | 0.147 | 0.263 | 0.000 | 0.379 | ok | ok |
| gd_menand4_n1 | fast | 1.08 | 1.32 | yes | row64 | 20 | 1.330 | 0.148 | 0.263 | 0.000 | 0.379 | ok | ok |
| gd_menand4_n1 | fast | 1.32 | 1.08 | yes | row64 | 20 | 1.090 | 0.351 | 0.500 | 0.000 | 0.615 | ok | ok |
| gd_menand4_n1 | fast | 1.32 | 1.32 | yes | row64 | 20 | 1.330 | 0.352 | 0.500 | 0.000 | 0.615 | ok | ok |
| gd_menand4_n1 | fast | 1.08 | 1.08 | yes | row64 | 150 | 1.097 | 0.147 | 0.226 | 0.000 | 0.379 | ok | ok |
| gd_menand4_n1 | fast | 1.08 | 1.32 | yes | row64 | 150 | 1.337 | 0.148 | 0.226 | 0.000 | 0.379 | ok | ok |
| gd_menand4_n1 | fast | 1.32 | 1.08 | yes | row64 | 150 | 1.100 | 0.350 | 0.457 | 0.000 | 0.615 | ok | ok |
| gd_menand4_n1 | fast | 1.32 | 1.32 | yes | row64 | 150 | 1.340 | 0.351 | 0.457 | 0.000 | 0.615 | ok | ok |
| gd_menand4_n1 | fast | 1.08 | 1.08 | no | rc | 20 | 1.090 | 0.572 | 0.263 | 0.000 | 0.580 | ok | ok |
| gd_menand4_n1 | fast | 1.08 | 1.32 | no | rc | 20 | 1.330 | 0.572 | 0.263 | 0.000 | 0.580 | ok | ok |
| gd_menand4_n1 | fast | 1.32 | 1.08 | no | rc | 20 | 1.090 | 0.808 | 0.500 | 0.000 | 0.816 | ok | ok |
| gd_menand4_n1 | fast | 1.32 | 1.32 | no | rc | 20 | 1.330 | 0.808 | 0.500 | 0.000 | 0.816 | ok | ok |
| gd_menand4_n1 | fast | 1.08 | 1.08 | no | rc | 150 | 1.097 | 0.572 | 0.226 | 0.000 | 0.580 | ok | ok |
| gd_menand4_n1 | fast | 1.08 | 1.32 | no | rc | 150 | 1.337 | 0.572 | 0.226 | 0.000 | 0.580 | ok | ok |
| gd_menand4_n1 | fast | 1.32 | 1.08 | no | rc | 150 | 1.104 | 0.808 | 0.457 | 0.000 | 0.816 | ok | ok |
| gd_menand4_n1 | fast | 1.32 | 1.32 | no | rc | 150 | 1.344 | 0.808 | 0.457 | 0.000 | 0.816 | ok | ok |
| gd_menand4_n1 | fast | 1.08 | 1.08 | no | row64 | 20 | 1.090 | 0.572 | 0.263 | 0.000 | 0.581 | ok | ok |
| gd_menand4_n1 | fast | 1.08 | 1.32 | no | row64 | 20 | 1.330 | 0.573 | 0.263 | 0.000 | 0.581 | ok | ok |
| gd_menand4_n1 | fast | 1.32 | 1.08 | no | row64 | 20 | 1.090 | 0.808 | 0.500 | 0.000 | 0.817 | ok | ok |
| gd_menand4_n1 | fast | 1.32 | 1.32 | no | row64 | 20 | 1.330 | 0.808 | 0.500 | 0.000 | 0.817 | ok | ok |
| gd_menand4_n1 | fast | 1.08 | 1.08 | no | row64 | 150 | 1.097 | 0.572 | 0.226 | 0.000 | 0.581 | ok | ok |
| gd_menand4_n1 | fast | 1.08 | 1.32 | no | row64 | 150 | 1.337 | 0.573 | 0.226 | 0.000 | 0.581 | ok | ok |
| gd_menand4_n1 | fast | 1.32 | 1.08 | no | row64 | 150 | 1.100 | 0.808 | 0.457 | 0.000 | 0.817 | ok | ok |
| gd_menand4_n1 | fast | 1.32 | 1.32 | no | row64 | 150 | 1.340 | 0.808 | 0.457 | 0.000 | 0.817 | ok | ok |
| gd_menand4_n2 | typ | 1.08 | 1.08 | yes | rc | 20 | 1.087 | 0.289 | 0.345 | 0.002 | 0.531 | ok | ok |
| gd_menand4_n2 | typ | 1.08 | 1.32 | yes | rc | 20 | 1.327 | 0.289 | 0.345 | 0.002 | 0.531 | ok | ok |
| gd_menand4_n2 | typ | 1.32 | 1.08 | yes | rc | 20 | 1.087 | 0.523 | 0.582 | 0.006 | 0.763 | ok | ok |
| gd_menand4_n2 | typ | 1.32 | 1.32 | yes | rc | 20 | 1.328 | 0.523 | 0.582 | 0.006 | 0.763 | ok | ok |
| gd_menand4_n2 | typ | 1.08 | 1.08 | yes | rc | 150 | 1.094 | 0.289 | 0.302 | -0.000 | 0.531 | ok | ok |
| gd_menand4_n2 | typ | 1.08 | 1.32 | yes | rc | 150 | 1.334 | 0.289 | 0.303 | -0.000 | 0.531 | ok | ok |
| gd_menand4_n2 | typ | 1.32 | 1.08 | yes | rc | 150 | 1.099 | 0.523 | 0.530 | 0.000 | 0.763 | ok | ok |
| gd_menand4_n2 | typ | 1.32 | 1.32 | yes | rc | 150 | 1.339 | 0.523 | 0.530 | 0.000 | 0.763 | ok | ok |
| gd_menand4_n2 | typ | 1.08 | 1.08 | yes | row64 | 20 | 1.089 | 0.308 | 0.345 | 0.001 | 0.531 | ok | ok |
| gd_menand4_n2 | typ | 1.08 | 1.32 | yes | row64 | 20 | 1.329 | 0.308 | 0.345 | 0.001 | 0.531 | ok | ok |
| gd_menand4_n2 | typ | 1.32 | 1.08 | yes | row64 | 20 | 1.088 | 0.559 | 0.582 | 0.003 | 0.763 | ok | ok |
| gd_menand4_n2 | typ | 1.32 | 1.32 | yes | row64 | 20 | 1.328 | 0.559 | 0.582 | 0.003 | 0.763 | ok | ok |
| gd_menand4_n2 | typ | 1.08 | 1.08 | yes | row64 | 150 | 1.096 | 0.308 | 0.302 | -0.000 | 0.531 | ok | ok |
| gd_menand4_n2 | typ | 1.08 | 1.32 | yes | row64 | 150 | 1.336 | 0.308 | 0.303 | -0.000 | 0.531 | ok | ok |
| gd_menand4_n2 | typ | 1.32 | 1.08 | yes | row64 | 150 | 1.098 | 0.559 | 0.530 | 0.000 | 0.763 | ok | ok |
| gd_menand4_n2 | typ | 1.32 | 1.32 | yes | row64 | 150 | 1.338 | 0.559 | 0.530 | 0.000 | 0.763 | ok | ok |
| gd_menand4_n2 | typ | 1.08 | 1.08 | no | rc | 20 | 1.088 | 0.695 | 0.345 | 0.000 | 0.703 | ok | ok |
| gd_menand4_n2 | typ | 1.08 | 1.32 | no | rc | 20 | 1.328 | 0.695 | 0.345 | 0.000 | 0.703 | ok | ok |
| gd_menand4_n2 | typ | 1.32 | 1.08 | no | rc | 20 | 1.088 | 0.931 | 0.582 | 0.002 | 0.939 | ok | ok |
| gd_menand4_n2 | typ | 1.32 | 1.32 | no | rc | 20 | 1.328 | 0.932 | 0.582 | 0.002 | 0.939 | ok | ok |
| gd_menand4_n2 | typ | 1.08 | 1.08 | no | rc | 150 | 1.093 | 0.695 | 0.302 | 0.000 | 0.703 | ok | ok |
| gd_menand4_n2 | typ | 1.08 | 1.32 | no | rc | 150 | 1.333 | 0.695 | 0.303 | 0.000 | 0.703 | ok | ok |
| gd_menand4_n2 | typ | 1.32 | 1.08 | no | rc | 150 | 1.098 | 0.931 | 0.530 | 0.000 | 0.939 | ok | ok |
| gd_menand4_n2 | typ | 1.32 | 1.32 | no | rc | 150 | 1.338 | 0.932 | 0.530 | 0.000 | 0.939 | ok | ok |
| gd_menand4_n2 | typ | 1.08 | 1.08 | no | row64 | 20 | 1.089 | 0.695 | 0.345 | 0.000 | 0.703 | ok | ok |
| gd_menand4_n2 | typ | 1.08 | 1.32 | no | row64 | 20 | 1.329 | 0.695 | 0.345 | 0.000 | 0.703 | ok | ok |
| gd_menand4_n2 | typ | 1.32 | 1.08 | no | row64 | 20 | 1.089 | 0.931 | 0.582 | 0.000 | 0.939 | ok | ok |
| gd_menand4_n2 | typ | 1.32 | 1.32 | no | row64 | 20 | 1.329 | 0.931 | 0.582 | 0.000 | 0.939 | ok | ok |
| gd_menand4_n2 | typ | 1.08 | 1.08 | no | row64 | 150 | 1.095 | 0.695 | 0.302 | 0.000 | 0.703 | ok | ok |
| gd_menand4_n2 | typ | 1.08 | 1.32 | no | row64 | 150 | 1.335 | 0.695 | 0.303 | 0.000 | 0.703 | ok | ok |
| gd_menand4_n2 | typ | 1.32 | 1.08 | no | row64 | 150 | 1.097 | 0.931 | 0.530 | 0.000 | 0.939 | ok | ok |
| gd_menand4_n2 | typ | 1.32 | 1.32 | no | row64 | 150 | 1.337 | 0.931 | 0.530 | 0.000 | 0.939 | ok | ok |
| gd_menand4_n2 | slow | 1.08 | 1.08 | yes | rc | 20 | 1.086 | 0.591 | 0.454 | 0.005 | 0.761 | ok | ok |
| gd_menand4_n2 | slow | 1.08 | 1.32 | yes | rc | 20 | 1.326 | 0.591 | 0.455 | 0.005 | 0.761 | ok | ok |
| gd_menand4_n2 | slow | 1.32 | 1.08 | yes | rc | 20 | 1.087 | 0.795 | 0.691 | 0.012 | 0.984 | ok | ok |
| gd_menand4_n2 | slow | 1.32 | 1.32 | yes | rc | 20 | 1.327 | 0.796 | 0.691 | 0.012 | 0.986 | ok | ok |
| gd_menand4_n2 | slow | 1.08 | 1.08 | yes | rc | 150 | 1.092 | 0.591 | 0.407 | 0.000 | 0.761 | ok | ok |
| gd_menand4_n2 | slow | 1.08 | 1.32 | yes | rc | 150 | 1.332 | 0.591 | 0.407 | 0.000 | 0.761 | ok | ok |
| gd_menand4_n2 | slow | 1.32 | 1.08 | yes | rc | 150 | 1.097 | 0.795 | 0.625 | 0.000 | 0.984 | ok | ok |
| gd_menand4_n2 | slow | 1.32 | 1.32 | yes | rc | 150 | 1.337 | 0.795 | 0.625 | 0.000 | 0.986 | ok | ok |
| gd_menand4_n2 | slow | 1.08 | 1.08 | yes | row64 | 20 | 1.088 | 0.591 | 0.454 | 0.002 | 0.761 | ok | ok |
| gd_menand4_n2 | slow | 1.08 | 1.32 | yes | row64 | 20 | 1.328 | 0.592 | 0.455 | 0.002 | 0.761 | ok | ok |
| gd_menand4_n2 | slow | 1.32 | 1.08 | yes | row64 | 20 | 1.088 | 0.838 | 0.691 | 0.005 | 0.984 | ok | ok |
| gd_menand4_n2 | slow | 1.32 | 1.32 | yes | row64 | 20 | 1.328 | 0.838 | 0.691 | 0.005 | 0.986 | ok | ok |
| gd_menand4_n2 | slow | 1.08 | 1.08 | yes | row64 | 150 | 1.096 | 0.591 | 0.407 | -0.000 | 0.761 | ok | ok |
| gd_menand4_n2 | slow | 1.08 | 1.32 | yes | row64 | 150 | 1.336 | 0.591 | 0.407 | -0.000 | 0.761 | ok | ok |
| gd_menand4_n2 | slow | 1.32 | 1.08 | yes | row64 | 150 | 1.099 | 0.837 | 0.625 | 0.000 | 0.984 | ok | ok |
| gd_menand4_n2 | slow | 1.32 | 1.32 | yes | row64 | 150 | 1.339 | 0.838 | 0.625 | 0.000 | 0.986 | ok | ok |
| gd_menand4_n2 | slow | 1.08 | 1.08 | no | rc | 20 | 1.084 | 0.836 | 0.455 | 0.004 | 0.846 | ok | ok |
| gd_menand4_n2 | slow | 1.08 | 1.32 | no | rc | 20 | 1.324 | 0.836 | 0.455 | 0.004 | 0.846 | ok | ok |
| gd_menand4_n2 | slow | 1.32 | 1.08 | no | rc | 20 | 1.083 | 1.051 | 0.691 | 0.010 | 1.056 | VIOLATION | ok |
| gd_menand4_n2 | slow | 1.32 | 1.32 | no | rc | 20 | 1.323 | 1.072 | 0.691 | 0.010 | 1.082 | VIOLATION | ok |
| gd_menand4_n2 | slow | 1.08 | 1.08 | no | rc | 150 | 1.091 | 0.836 | 0.407 | 0.000 | 0.846 | ok | ok |
| gd_menand4_n2 | slow | 1.08 | 1.32 | no | rc | 150 | 1.331 | 0.836 | 0.407 | 0.000 | 0.846 | ok | ok |
| gd_menand4_n2 | slow | 1.32 | 1.08 | no | rc | 150 | 1.096 | 1.051 | 0.625 | 0.000 | 1.056 | VIOLATION | ok |
| gd_menand4_n2 | slow | 1.32 | 1.32 | no | rc | 150 | 1.336 | 1.072 | 0.625 | 0.000 | 1.082 | VIOLATION | ok |
| gd_menand4_n2 | slow | 1.08 | 1.08 | no | row64 | 20 | 1.089 | 0.836 | 0.455 | 0.000 | 0.846 | ok | ok |
| gd_menand4_n2 | slow | 1.08 | 1.32 | no | row64 | 20 | 1.329 | 0.836 | 0.455 | 0.000 | 0.846 | ok | ok |
| gd_menand4_n2 | slow | 1.32 | 1.08 | no | row64 | 20 | 1.088 | 1.058 | 0.691 | 0.001 | 1.056 | VIOLATION | ok |
| gd_menand4_n2 | slow | 1.32 | 1.32 | no | row64 | 20 | 1.328 | 1.072 | 0.691 | 0.001 | 1.082 | VIOLATION | ok |
| gd_menand4_n2 | slow | 1.08 | 1.08 | no | row64 | 150 | 1.094 | 0.836 | 0.407 | 0.000 | 0.846 | ok | ok |
| gd_menand4_n2 | slow | 1.08 | 1.32 | no | row64 | 150 | 1.334 | 0.836 | 0.407 | 0.000 | 0.846 | ok | ok |
| gd_menand4_n2 | slow | 1.32 | 1.08 | no | row64 | 150 | 1.097 | 1.057 | 0.625 | 0.000 | 1.056 | VIOLATION | ok |
| gd_menand4_n2 | slow | 1.32 | 1.32 | no | row64 | 150 | 1.337 | 1.072 | 0.625 | 0.000 | 1.082 | VIOLATION | ok |
| gd_menand4_n2 | fast | 1.08 | 1.08 | yes | rc | 20 | 1.088 | 0.116 | 0.277 | 0.001 | 0.393 | ok | ok |
| gd_menand4_n2 | fast | 1.08 | 1.32 | yes | rc | 20 | 1.328 | 0.116 | 0.277 | 0.001 | 0.393 | ok | ok |
| gd_menand4_n2 | fast | 1.32 | 1.08 | yes | rc | 20 | 1.088 | 0.349 | 0.514 | 0.002 | 0.629 | ok | ok |
| gd_menand4_n2 | fast | 1.32 | 1.32 | yes | rc | 20 | 1.328 | 0.349 | 0.514 | 0.002 | 0.629 | ok | ok |
| gd_menand4_n2 | fast | 1.08 | 1.08 | yes | rc | 150 | 1.096 | 0.116 | 0.241 | -0.000 | 0.393 | ok | ok |
| gd_menand4_n2 | fast | 1.08 | 1.32 | yes | rc | 150 | 1.336 | 0.116 | 0.241 | -0.000 | 0.393 | ok | ok |
| gd_menand4_n2 | fast | 1.32 | 1.08 | yes | rc | 150 | 1.102 | 0.349 | 0.473 | 0.000 | 0.629 | ok | ok |
| gd_menand4_n2 | fast | 1.32 | 1.32 | yes | rc | 150 | 1.342 | 0.349 | 0.474 | 0.000 | 0.629 | ok | ok |
| gd_menand4_n2 | fast | 1.08 | 1.08 | yes | row64 | 20 | 1.089 | 0.128 | 0.277 | 0.000 | 0.393 | ok | ok |
| gd_menand4_n2 | fast | 1.08 | 1.32 | yes | row64 | 20 | 1.329 | 0.128 | 0.277 | 0.000 | 0.393 | ok | ok |
| gd_menand4_n2 | fast | 1.32 | 1.08 | yes | row64 | 20 | 1.088 | 0.380 | 0.514 | 0.001 | 0.629 | ok | ok |
| gd_menand4_n2 | fast | 1.32 | 1.32 | yes | row64 | 20 | 1.328 | 0.380 | 0.514 | 0.001 | 0.629 | ok | ok |
| gd_menand4_n2 | fast | 1.08 | 1.08 | yes | row64 | 150 | 1.096 | 0.128 | 0.241 | -0.000 | 0.393 | ok | ok |
| gd_menand4_n2 | fast | 1.08 | 1.32 | yes | row64 | 150 | 1.336 | 0.128 | 0.241 | -0.000 | 0.393 | ok | ok |
| gd_menand4_n2 | fast | 1.32 | 1.08 | yes | row64 | 150 | 1.099 | 0.380 | 0.473 | 0.000 | 0.629 | ok | ok |
| gd_menand4_n2 | fast | 1.32 | 1.32 | yes | row64 | 150 | 1.339 | 0.380 | 0.474 | 0.000 | 0.629 | ok | ok |
| gd_menand4_n2 | fast | 1.08 | 1.08 | no | rc | 20 | 1.089 | 0.586 | 0.277 | 0.000 | 0.594 | ok | ok |
| gd_menand4_n2 | fast | 1.08 | 1.32 | no | rc | 20 | 1.329 | 0.586 | 0.277 | 0.000 | 0.594 | ok | ok |
| gd_menand4_n2 | fast | 1.32 | 1.08 | no | rc | 20 | 1.089 | 0.822 | 0.514 | 0.000 | 0.830 | ok | ok |
| gd_menand4_n2 | fast | 1.32 | 1.32 | no | rc | 20 | 1.329 | 0.822 | 0.514 | 0.000 | 0.830 | ok | ok |
| gd_menand4_n2 | fast | 1.08 | 1.08 | no | rc | 150 | 1.095 | 0.586 | 0.241 | 0.000 | 0.594 | ok | ok |
| gd_menand4_n2 | fast | 1.08 | 1.32 | no | rc | 150 | 1.335 | 0.586 | 0.241 | 0.000 | 0.594 | ok | ok |
| gd_menand4_n2 | fast | 1.32 | 1.08 | no | rc | 150 | 1.101 | 0.822 | 0.473 | 0.000 | 0.830 | ok | ok |
| gd_menand4_n2 | fast | 1.32 | 1.32 | no | rc | 150 | 1.341 | 0.822 | 0.474 | 0.000 | 0.830 | ok | ok |
| gd_menand4_n2 | fast | 1.08 | 1.08 | no | row64 | 20 | 1.089 | 0.586 | 0.277 | 0.000 | 0.595 | ok | ok |
| gd_menand4_n2 | fast | 1.08 | 1.32 | no | row64 | 20 | 1.329 | 0.586 | 0.277 | 0.000 | 0.595 | ok | ok |
| gd_menand4_n2 | fast | 1.32 | 1.08 | no | row64 | 20 | 1.089 | 0.822 | 0.514 | 0.000 | 0.831 | ok | ok |
| gd_menand4_n2 | fast | 1.32 | 1.32 | no | row64 | 20 | 1.329 | 0.822 | 0.514 | 0.000 | 0.831 | ok | ok |
| gd_menand4_n2 | fast | 1.08 | 1.08 | no | row64 | 150 | 1.095 | 0.586 | 0.241 | 0.000 | 0.595 | ok | ok |
| gd_menand4_n2 | fast | 1.08 | 1.32 | no | row64 | 150 | 1.335 | 0.586 | 0.241 | 0.000 | 0.595 | ok | ok |
| gd_menand4_n2 | fast | 1.32 | 1.08 | no | row64 | 150 | 1.098 | 0.822 | 0.473 | 0.000 | 0.831 | ok | ok |
| gd_menand4_n2 | fast | 1.32 | 1.32 | no | row64 | 150 | 1.338 | 0.822 | 0.474 | 0.000 | 0.831 | ok | ok |
| gd_menand4_n1 (kpex) | typ | 1.08 | 1.08 | yes | rc | 20 | 1.087 | 0.270 | 0.327 | 0.001 | 0.513 | ok | ok |
| gd_menand4_n1 (kpex) | typ | 1.08 | 1.32 | yes | rc | 20 | 1.327 | 0.270 | 0.327 | 0.001 | 0.513 | ok | ok |
| gd_menand4_n1 (kpex) | typ | 1.32 | 1.08 | yes | rc | 20 | 1.087 | 0.487 | 0.563 | 0.004 | 0.745 | ok | ok |
| gd_menand4_n1 (kpex) | typ | 1.32 | 1.32 | yes | rc | 20 | 1.327 | 0.487 | 0.564 | 0.004 | 0.745 | ok | ok |
| gd_menand4_n1 (kpex) | typ | 1.08 | 1.08 | yes | rc | 150 | 1.093 | 0.269 | 0.283 | -0.000 | 0.513 | ok | ok |
| gd_menand4_n1 (kpex) | typ | 1.08 | 1.32 | yes | rc | 150 | 1.333 | 0.270 | 0.283 | -0.000 | 0.513 | ok | ok |
| gd_menand4_n1 (kpex) | typ | 1.32 | 1.08 | yes | rc | 150 | 1.096 | 0.486 | 0.508 | 0.000 | 0.745 | ok | ok |
| gd_menand4_n1 (kpex) | typ | 1.32 | 1.32 | yes | rc | 150 | 1.336 | 0.486 | 0.509 | 0.000 | 0.745 | ok | ok |
| gd_menand4_n1 (kpex) | typ | 1.08 | 1.08 | yes | row64 | 20 | 1.090 | 0.269 | 0.327 | 0.001 | 0.513 | ok | ok |
| gd_menand4_n1 (kpex) | typ | 1.08 | 1.32 | yes | row64 | 20 | 1.330 | 0.270 | 0.327 | 0.001 | 0.513 | ok | ok |
| gd_menand4_n1 (kpex) | typ | 1.32 | 1.08 | yes | row64 | 20 | 1.089 | 0.487 | 0.563 | 0.001 | 0.745 | ok | ok |
| gd_menand4_n1 (kpex) | typ | 1.32 | 1.32 | yes | row64 | 20 | 1.329 | 0.487 | 0.564 | 0.001 | 0.745 | ok | ok |
| gd_menand4_n1 (kpex) | typ | 1.08 | 1.08 | yes | row64 | 150 | 1.098 | 0.269 | 0.283 | -0.000 | 0.513 | ok | ok |
| gd_menand4_n1 (kpex) | typ | 1.08 | 1.32 | yes | row64 | 150 | 1.338 | 0.269 | 0.283 | -0.000 | 0.513 | ok | ok |
| gd_menand4_n1 (kpex) | typ | 1.32 | 1.08 | yes | row64 | 150 | 1.099 | 0.486 | 0.508 | 0.000 | 0.745 | ok | ok |
| gd_menand4_n1 (kpex) | typ | 1.32 | 1.32 | yes | row64 | 150 | 1.339 | 0.486 | 0.509 | 0.000 | 0.745 | ok | ok |
| gd_menand4_n1 (kpex) | slow | 1.08 | 1.08 | yes | rc | 20 | 1.086 | 0.567 | 0.430 | 0.004 | 0.737 | ok | ok |
| gd_menand4_n1 (kpex) | slow | 1.08 | 1.32 | yes | rc | 20 | 1.326 | 0.567 | 0.430 | 0.004 | 0.737 | ok | ok |
| gd_menand4_n1 (kpex) | slow | 1.32 | 1.08 | yes | rc | 20 | 1.087 | 0.770 | 0.666 | 0.012 | 0.960 | ok | ok |
| gd_menand4_n1 (kpex) | slow | 1.32 | 1.32 | yes | rc | 20 | 1.327 | 0.771 | 0.666 | 0.012 | 0.962 | ok | ok |
| gd_menand4_n1 (kpex) | slow | 1.08 | 1.08 | yes | rc | 150 | 1.093 | 0.567 | 0.380 | -0.000 | 0.737 | ok | ok |
| gd_menand4_n1 (kpex) | slow | 1.08 | 1.32 | yes | rc | 150 | 1.333 | 0.567 | 0.380 | -0.000 | 0.737 | ok | ok |
| gd_menand4_n1 (kpex) | slow | 1.32 | 1.08 | yes | rc | 150 | 1.097 | 0.770 | 0.596 | 0.000 | 0.960 | ok | ok |
| gd_menand4_n1 (kpex) | slow | 1.32 | 1.32 | yes | rc | 150 | 1.337 | 0.771 | 0.596 | 0.000 | 0.962 | ok | ok |
| gd_menand4_n1 (kpex) | slow | 1.08 | 1.08 | yes | row64 | 20 | 1.090 | 0.567 | 0.430 | 0.001 | 0.737 | ok | ok |
| gd_menand4_n1 (kpex) | slow | 1.08 | 1.32 | yes | row64 | 20 | 1.330 | 0.567 | 0.430 | 0.001 | 0.737 | ok | ok |
| gd_menand4_n1 (kpex) | slow | 1.32 | 1.08 | yes | row64 | 20 | 1.088 | 0.770 | 0.666 | 0.003 | 0.960 | ok | ok |
| gd_menand4_n1 (kpex) | slow | 1.32 | 1.32 | yes | row64 | 20 | 1.328 | 0.771 | 0.666 | 0.003 | 0.962 | ok | ok |
| gd_menand4_n1 (kpex) | slow | 1.08 | 1.08 | yes | row64 | 150 | 1.098 | 0.567 | 0.380 | -0.000 | 0.737 | ok | ok |
| gd_menand4_n1 (kpex) | slow | 1.08 | 1.32 | yes | row64 | 150 | 1.338 | 0.567 | 0.380 | -0.000 | 0.737 | ok | ok |
| gd_menand4_n1 (kpex) | slow | 1.32 | 1.08 | yes | row64 | 150 | 1.102 | 0.770 | 0.596 | 0.000 | 0.960 | ok | ok |
| gd_menand4_n1 (kpex) | slow | 1.32 | 1.32 | yes | row64 | 150 | 1.342 | 0.771 | 0.596 | 0.000 | 0.962 | ok | ok |
| gd_menand4_n1 (kpex) | fast | 1.08 | 1.08 | yes | rc | 20 | 1.087 | 0.112 | 0.263 | 0.000 | 0.379 | ok | ok |
| gd_menand4_n1 (kpex) | fast | 1.08 | 1.32 | yes | rc | 20 | 1.327 | 0.113 | 0.263 | 0.000 | 0.379 | ok | ok |
| gd_menand4_n1 (kpex) | fast | 1.32 | 1.08 | yes | rc | 20 | 1.087 | 0.330 | 0.500 | 0.002 | 0.615 | ok | ok |
| gd_menand4_n1 (kpex) | fast | 1.32 | 1.32 | yes | rc | 20 | 1.327 | 0.330 | 0.500 | 0.002 | 0.615 | ok | ok |
| gd_menand4_n1 (kpex) | fast | 1.08 | 1.08 | yes | rc | 150 | 1.094 | 0.112 | 0.226 | -0.000 | 0.379 | ok | ok |
| gd_menand4_n1 (kpex) | fast | 1.08 | 1.32 | yes | rc | 150 | 1.334 | 0.112 | 0.226 | -0.000 | 0.379 | ok | ok |
| gd_menand4_n1 (kpex) | fast | 1.32 | 1.08 | yes | rc | 150 | 1.098 | 0.330 | 0.457 | 0.000 | 0.615 | ok | ok |
| gd_menand4_n1 (kpex) | fast | 1.32 | 1.32 | yes | rc | 150 | 1.338 | 0.330 | 0.457 | 0.000 | 0.615 | ok | ok |
| gd_menand4_n1 (kpex) | fast | 1.08 | 1.08 | yes | row64 | 20 | 1.089 | 0.111 | 0.263 | 0.000 | 0.379 | ok | ok |
| gd_menand4_n1 (kpex) | fast | 1.08 | 1.32 | yes | row64 | 20 | 1.329 | 0.112 | 0.263 | 0.000 | 0.379 | ok | ok |
| gd_menand4_n1 (kpex) | fast | 1.32 | 1.08 | yes | row64 | 20 | 1.089 | 0.331 | 0.500 | 0.000 | 0.615 | ok | ok |
| gd_menand4_n1 (kpex) | fast | 1.32 | 1.32 | yes | row64 | 20 | 1.329 | 0.331 | 0.500 | 0.000 | 0.615 | ok | ok |
| gd_menand4_n1 (kpex) | fast | 1.08 | 1.08 | yes | row64 | 150 | 1.097 | 0.111 | 0.226 | -0.000 | 0.379 | ok | ok |
| gd_menand4_n1 (kpex) | fast | 1.08 | 1.32 | yes | row64 | 150 | 1.337 | 0.112 | 0.226 | -0.000 | 0.379 | ok | ok |
| gd_menand4_n1 (kpex) | fast | 1.32 | 1.08 | yes | row64 | 150 | 1.099 | 0.331 | 0.457 | 0.000 | 0.615 | ok | ok |
| gd_menand4_n1 (kpex) | fast | 1.32 | 1.32 | yes | row64 | 150 | 1.339 | 0.331 | 0.457 | 0.000 | 0.615 | ok | ok |
| gd_menand4_n2 (kpex) | typ | 1.08 | 1.08 | yes | rc | 20 | 1.086 | 0.258 | 0.345 | 0.002 | 0.531 | ok | ok |
| gd_menand4_n2 (kpex) | typ | 1.08 | 1.32 | yes | rc | 20 | 1.326 | 0.258 | 0.345 | 0.002 | 0.531 | ok | ok |
| gd_menand4_n2 (kpex) | typ | 1.32 | 1.08 | yes | rc | 20 | 1.087 | 0.486 | 0.582 | 0.009 | 0.763 | ok | ok |
| gd_menand4_n2 (kpex) | typ | 1.32 | 1.32 | yes | rc | 20 | 1.327 | 0.486 | 0.582 | 0.009 | 0.763 | ok | ok |
| gd_menand4_n2 (kpex) | typ | 1.08 | 1.08 | yes | rc | 150 | 1.093 | 0.258 | 0.302 | -0.000 | 0.531 | ok | ok |
| gd_menand4_n2 (kpex) | typ | 1.08 | 1.32 | yes | rc | 150 | 1.333 | 0.258 | 0.302 | -0.000 | 0.531 | ok | ok |
| gd_menand4_n2 (kpex) | typ | 1.32 | 1.08 | yes | rc | 150 | 1.095 | 0.486 | 0.530 | 0.000 | 0.763 | ok | ok |
| gd_menand4_n2 (kpex) | typ | 1.32 | 1.32 | yes | rc | 150 | 1.335 | 0.486 | 0.530 | 0.000 | 0.763 | ok | ok |
| gd_menand4_n2 (kpex) | typ | 1.08 | 1.08 | yes | row64 | 20 | 1.088 | 0.266 | 0.345 | 0.001 | 0.531 | ok | ok |
| gd_menand4_n2 (kpex) | typ | 1.08 | 1.32 | yes | row64 | 20 | 1.328 | 0.266 | 0.345 | 0.001 | 0.531 | ok | ok |
| gd_menand4_n2 (kpex) | typ | 1.32 | 1.08 | yes | row64 | 20 | 1.087 | 0.510 | 0.582 | 0.004 | 0.763 | ok | ok |
| gd_menand4_n2 (kpex) | typ | 1.32 | 1.32 | yes | row64 | 20 | 1.327 | 0.511 | 0.582 | 0.004 | 0.763 | ok | ok |
| gd_menand4_n2 (kpex) | typ | 1.08 | 1.08 | yes | row64 | 150 | 1.096 | 0.266 | 0.302 | -0.000 | 0.531 | ok | ok |
| gd_menand4_n2 (kpex) | typ | 1.08 | 1.32 | yes | row64 | 150 | 1.336 | 0.266 | 0.302 | -0.000 | 0.531 | ok | ok |
| gd_menand4_n2 (kpex) | typ | 1.32 | 1.08 | yes | row64 | 150 | 1.098 | 0.506 | 0.530 | 0.000 | 0.763 | ok | ok |
| gd_menand4_n2 (kpex) | typ | 1.32 | 1.32 | yes | row64 | 150 | 1.338 | 0.506 | 0.530 | 0.000 | 0.763 | ok | ok |
| gd_menand4_n2 (kpex) | slow | 1.08 | 1.08 | yes | rc | 20 | 1.086 | 0.591 | 0.454 | 0.007 | 0.761 | ok | ok |
| gd_menand4_n2 (kpex) | slow | 1.08 | 1.32 | yes | rc | 20 | 1.326 | 0.591 | 0.454 | 0.008 | 0.761 | ok | ok |
| gd_menand4_n2 (kpex) | slow | 1.32 | 1.08 | yes | rc | 20 | 1.087 | 0.793 | 0.691 | 0.022 | 0.984 | ok | ok |
| gd_menand4_n2 (kpex) | slow | 1.32 | 1.32 | yes | rc | 20 | 1.327 | 0.795 | 0.691 | 0.022 | 0.986 | ok | ok |
| gd_menand4_n2 (kpex) | slow | 1.08 | 1.08 | yes | rc | 150 | 1.092 | 0.591 | 0.406 | 0.000 | 0.761 | ok | ok |
| gd_menand4_n2 (kpex) | slow | 1.08 | 1.32 | yes | rc | 150 | 1.332 | 0.591 | 0.406 | 0.000 | 0.761 | ok | ok |
| gd_menand4_n2 (kpex) | slow | 1.32 | 1.08 | yes | rc | 150 | 1.095 | 0.793 | 0.624 | 0.000 | 0.984 | ok | ok |
| gd_menand4_n2 (kpex) | slow | 1.32 | 1.32 | yes | rc | 150 | 1.335 | 0.795 | 0.624 | 0.000 | 0.986 | ok | ok |
| gd_menand4_n2 (kpex) | slow | 1.08 | 1.08 | yes | row64 | 20 | 1.087 | 0.591 | 0.454 | 0.002 | 0.761 | ok | ok |
| gd_menand4_n2 (kpex) | slow | 1.08 | 1.32 | yes | row64 | 20 | 1.327 | 0.591 | 0.454 | 0.002 | 0.761 | ok | ok |
| gd_menand4_n2 (kpex) | slow | 1.32 | 1.08 | yes | row64 | 20 | 1.087 | 0.793 | 0.691 | 0.007 | 0.984 | ok | ok |
| gd_menand4_n2 (kpex) | slow | 1.32 | 1.32 | yes | row64 | 20 | 1.327 | 0.795 | 0.691 | 0.007 | 0.986 | ok | ok |
| gd_menand4_n2 (kpex) | slow | 1.08 | 1.08 | yes | row64 | 150 | 1.096 | 0.591 | 0.406 | -0.000 | 0.761 | ok | ok |
| gd_menand4_n2 (kpex) | slow | 1.08 | 1.32 | yes | row64 | 150 | 1.336 | 0.591 | 0.406 | -0.000 | 0.761 | ok | ok |
| gd_menand4_n2 (kpex) | slow | 1.32 | 1.08 | yes | row64 | 150 | 1.099 | 0.793 | 0.624 | 0.000 | 0.984 | ok | ok |
| gd_menand4_n2 (kpex) | slow | 1.32 | 1.32 | yes | row64 | 150 | 1.339 | 0.795 | 0.624 | 0.000 | 0.986 | ok | ok |
| gd_menand4_n2 (kpex) | fast | 1.08 | 1.08 | yes | rc | 20 | 1.086 | 0.091 | 0.277 | 0.001 | 0.393 | ok | ok |
| gd_menand4_n2 (kpex) | fast | 1.08 | 1.32 | yes | rc | 20 | 1.326 | 0.091 | 0.277 | 0.001 | 0.393 | ok | ok |
| gd_menand4_n2 (kpex) | fast | 1.32 | 1.08 | yes | rc | 20 | 1.087 | 0.325 | 0.514 | 0.004 | 0.629 | ok | ok |
| gd_menand4_n2 (kpex) | fast | 1.32 | 1.32 | yes | rc | 20 | 1.327 | 0.325 | 0.514 | 0.004 | 0.629 | ok | ok |
| gd_menand4_n2 (kpex) | fast | 1.08 | 1.08 | yes | rc | 150 | 1.093 | 0.088 | 0.241 | -0.000 | 0.393 | ok | ok |
| gd_menand4_n2 (kpex) | fast | 1.08 | 1.32 | yes | rc | 150 | 1.333 | 0.089 | 0.241 | -0.000 | 0.393 | ok | ok |
| gd_menand4_n2 (kpex) | fast | 1.32 | 1.08 | yes | rc | 150 | 1.096 | 0.314 | 0.473 | 0.000 | 0.629 | ok | ok |
| gd_menand4_n2 (kpex) | fast | 1.32 | 1.32 | yes | rc | 150 | 1.336 | 0.314 | 0.474 | 0.000 | 0.629 | ok | ok |
| gd_menand4_n2 (kpex) | fast | 1.08 | 1.08 | yes | row64 | 20 | 1.088 | 0.098 | 0.277 | 0.001 | 0.393 | ok | ok |
| gd_menand4_n2 (kpex) | fast | 1.08 | 1.32 | yes | row64 | 20 | 1.328 | 0.098 | 0.277 | 0.001 | 0.393 | ok | ok |
| gd_menand4_n2 (kpex) | fast | 1.32 | 1.08 | yes | row64 | 20 | 1.087 | 0.340 | 0.514 | 0.002 | 0.629 | ok | ok |
| gd_menand4_n2 (kpex) | fast | 1.32 | 1.32 | yes | row64 | 20 | 1.327 | 0.340 | 0.514 | 0.002 | 0.629 | ok | ok |
| gd_menand4_n2 (kpex) | fast | 1.08 | 1.08 | yes | row64 | 150 | 1.096 | 0.092 | 0.241 | -0.000 | 0.393 | ok | ok |
| gd_menand4_n2 (kpex) | fast | 1.08 | 1.32 | yes | row64 | 150 | 1.336 | 0.092 | 0.241 | -0.000 | 0.393 | ok | ok |
| gd_menand4_n2 (kpex) | fast | 1.32 | 1.08 | yes | row64 | 150 | 1.097 | 0.329 | 0.473 | 0.000 | 0.629 | ok | ok |
| gd_menand4_n2 (kpex) | fast | 1.32 | 1.32 | yes | row64 | 150 | 1.337 | 0.329 | 0.474 | 0.000 | 0.629 | ok | ok |

Functional check (the function column): every combination, sink on, transient and DC: a deselected dot above 0.18 V, the selected dot below 0.08 V (decision level 0.13 V +/- 0.05 V). tests/test_20_safety.py plants the test bugs it must catch (the clamp diode cut off VCL, a follower's emitter opened); this bench measures the design only.

Bench time: 493 s wall for 288 cases (576 decks; a deck already run with the same inputs is read from build/memo, not run again).
