# sim/: ngspice benches

Templates (`string.Template`, `${name}`), filled and run by `guidedot/bench/spice.py`:

| deck | filled by | what |
|---|---|---|
| `safety_tran.sp` | `guidedot/bench/safety.py` | ME-NAND slice + gd_febias + gd_clamp (or VCL on VSS): every input combination with the sink on, sink switching, every combination with the sink off; max Vce / reverse Vbe of every npn13G2, dot levels |
| `safety_dc.sp` | `guidedot/bench/safety.py` | steady state of the same 32 states (the floating dot settles slowly) |
| `mc.sp` | `guidedot/bench/mc.py` | one mismatch sample (`.option seed`), DC states: Vbe of each follower alone, dot high / low |
| `delay.sp`, `idle.sp` | `guidedot/bench/sizing.py` | select / deselect delay into a wordline, static current per row |
| `char_comb_tran.sp`, `char_comb_check.sp` | `guidedot/views/liberty.py` | Liberty characterization of the combinational cells (copies per table point) and the direct re-simulation check |
| `char_seq_sa.sp`, `char_seq_ol.sp` | `guidedot/views/char_seq.py` | Liberty characterization of gd_senseamp / gd_outlatch: copies per table point or search candidate |
| `col_read.sp` | `guidedot/bench/column.py` | column read on the kpex stack: patterns, dummy-column reference, margins |
| `restorer_tran.sp`, `restorer_clk.cdl` | `guidedot/bench/restorer.py` | clocked dot restorers on a 16-row bank behind a kpex ME slice: the schematic candidates of `restorer_clk.cdl` (reports/restorer_study.md) and the laid-out gd_wldrvclk_1/_2 (reports/wldrv_clk.md, test 37) |
| `wldrvh_tran.sp` | `guidedot/bench/wldrvh.py` | half-row clocked drivers gd_wldrvclkh_0/_1 on kpex: four gd_menand3 rows, each dot on both drivers, SE0 / SE1 windows (reports/wldrv_clkh.md, test 38) |
| `sa_tran.sp`, `sa_offset.sp`, `ol_chain.sp` | `guidedot/bench/periph.py` | sense amp decision and Monte Carlo offset (also at a stated input common mode, `--offset-cm`), output latch chain |
| `half_col.sp` | `guidedot/bench/half_column.py` | bitline discharge through one selected half-row bit on the kpex column (16 half rows on gd_precharge), the 7.56 column and the blank negative (reports/half_column.md, test 06) |
| `areg.sp` | `guidedot/bench/areg.py` | the address / chip-select register gd_areg on its kpex netlist: clocked sequence, retention, clock-to-Q and edges into 100 fF, setup / hold bisection, pin capacitance, leakage (reports/areg.md, test 07) |
| `ctrl_timer.sp` | `guidedot/bench/ctrl.py` | gd_timer with gd_pchdrv, gd_colsel, gd_rowctl, gd_saedrv into their lines' loads: reads with a long and a short CLK high time, an edge with CSQ low, a later edge; D1 / D2 / D3 and the lines' edges (test 08) |
| `ctrl_colsel.sp`, `ctrl_rowctl.sp` | `guidedot/bench/ctrl.py` | gd_colsel's truth table and DL precharge; gd_rowctl's SE0 / SE1 by A2 and RWL into 70 bit columns (test 08) |
| `ctrl_iref.sp` | `guidedot/bench/ctrl.py` | gd_iref into gd_febias: IREF at a corner and VDD, EN high and low (test 08) |
| `macro_read.sp` | `guidedot/bench/macro_read.py` | the whole macro from its pins (its CDL, written from the configuration): VDD, VSS, VCC, CLK, CS and A from a vector file, DOUT loads; `wave.txt` keeps the pins, SAE, REF and every DL (kept beside the memo: `run_deck(keep=...)`) for the word comparison, the margin at SAE and the clock-to-DOUT (`make readback`, reports/readback.md, test 13) |
| `variants/<cell>_<what>.cdl`, `vectors/*.txt` | `guidedot/bench/macro_read.py` (`--leaf CELL=NETLIST`, `--vectors FILE`) | what-if netlists of a leaf cell (not cells of the library: a stiffer gd_vgref, gd_clamp with four Schottky diodes, ideal capacitors on VG or VCL) and vector files, for the diagnostic read-backs of reports/readback.md ("Bias nodes") |
| `gatecap.sp` | `guidedot/bench/spice.py` | gate capacitance of the bit cell's 0.36/0.13 access nmos (the wordline's load per column) |

Each run gets its own directory `build/sim/<worker>/<run>/` (worker: the pytest-xdist worker, or
`main`): the deck, the cell netlists it includes
(`<cell>.spice`, converted from `views/cdl/<cell>.cdl`: kit devices `M`/`Q`/`D` become `X`
instances of the kit's subcircuits, KLayout's `$` in names becomes `_`), the kit's `.spiceinit`
(with `set num_threads=1`: one thread per run) and `ngspice.log`. A deck that fails, prints an error, misses a measurement or does not reach
its final `sim_done` raises `SpiceError` naming it.

Corners (`guidedot.bench.spice.CORNERS`): typ = mos_tt + hbt_typ + dio_tt, 25 C; slow = mos_ss +
hbt_wcs + dio_ss, 125 C; fast = mos_ff + hbt_bcs + dio_ff, -40 C (cornerRES/cornerCAP loaded too,
for extracted netlists). Monte Carlo uses the `_mismatch` sections.

Another netlist (e.g. kpex output, `build/pex/<cell>.spice`) is simulated by file name:

    make safety SIM_NETLISTS="gd_menand4_n1=build/pex/gd_menand4_n1.spice gd_clamp=build/pex/gd_clamp.spice"

(reports then go to `build/sim/`). The npn terminals are found by walking the netlist's
hierarchy, so a kpex wrapper subcircuit works as well as the CDL.
