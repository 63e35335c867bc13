# hilowell

    make signoff    # builds every layout and netlist of both blocks and runs their sign-off
    make test       # runs the tests

hilowell is a Python library of SKY130 layout primitives and the two blocks built from them: a body-bias generator (`bbgen`) that drives the N-well and the P-well of a logic region independently, and an 8-bit SAR ADC (`sar_adc`) that reads the two well voltages back. The generator follows DLL-based Body Bias Generator for Independent N-Well and P-Well Biasing, sections 3 and 4.

Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. Every item that is not met yet is listed with its reason in `signoff/pending`, which CI prints.

## Requirements

| Tool | Used for |
|---|---|
| `signoff` | the sign-off command, which runs DRC (KLayout and Magic), LVS (Magic and Netgen), extraction and the benches |
| ngspice 45 | the benches and the sizing runs |
| Magic, Netgen, KLayout | called by `signoff` |
| sky130A under `$PDK_ROOT` | devices, rules and models |
| Python 3.11 | the package; `make` installs klayout and pytest from PyPI into `build/venv`, and `make sensors` and `make loop-model` add matplotlib |

## What is built

| Cell | Contents | Ports |
|---|---|---|
| `inverter` | the own minimum inverter (nfet_01v8 W 0.42 um, pfet_01v8 W 0.84 um, L 0.15 um) with its own well taps | A Y VDD VSS VNW VPW |
| `replica` | the critical-path replica: 40 inverters, each loaded by a cap_mim_m3_1 unit drawn above the chain, inside a deep n-well island, with its middle tap (the output of stage 20) on TAP | IN OUT TAP VDDR VSS VNW VPW |
| `sensor_n` | the nMOS threshold sensor: a pass nfet with its gate at VDD into a sensing nand with the launch, on VDD, with a level restorer and an output inverter followed by two more inverters that sharpen its edge for the comparator's input | LAUNCH OUT VDD VSS VNW VPW |
| `sensor_p` | the pMOS threshold sensor: the inverted launch through a pass pfet with its gate at VSS into a sensing nor, with a level restorer, and an output inverter | LAUNCH OUT VDD VSS VNW VPW |
| `island` | the replica with both sensors in the band of its deep n-well island | IN OUT TAP VDDR VSS VNW VPW LAUNCH SN SP VDD |
| `inv_1`, `inv_2` | logic inverters of unit and double drive, with their wells on the rails | A Y VDD VSS |
| `inv_weak` | slow inverter of long devices (L 1 um) | A Y VDD VSS |
| `nand2`, `nor2`, `xnor2` | two-input logic gates | A B Y VDD VSS |
| `nor2_2` | two-input nor of double drive | A B Y VDD VSS |
| `aoi21` | and-or-invert gate, Y = not (A and B or C) | A B C Y VDD VSS |
| `dffr` | D flip-flop on the rising edge of CK with asynchronous active-low reset | D CK RN Q QN VDD VSS |
| `strongarm` | clocked comparator with pfet inputs | A B CKN YA YB VDD VSS |
| `clkinv` | clocked inverter, whose Y follows the inverse of A while CK is high and holds its level while CK is low (CKN is the complement of CK) | A CK CKN Y VDD VSS |
| `statebit` | one bit of the comparator's state, a latch of weak inverters written by ratioed nfet stacks while RN is high and cleared by RNN | A B LN YA YB RN RNN Q QN VDD VSS |
| `divider` | the reference divider (P is CLK divided by two), the reset stretch of 20 CLK edges and the sensor launch; the stretch's counter then serves the control as its lock counter, cleared while CLRN is low, with its bits of 4 and 16 on Q2 and Q4 | CLK RESET_N CLRN P LAUNCH RN Q2 Q4 VDD VSS |
| `pfd` | the tri-state PFD between the fall of P and the replica edge, with the middle-tap flag that holds it in reset after a low tap | P R TAP RN LONG SHORT FLAG VDD VSS |
| `thcomp` | the threshold comparator on the two sensors, with each sensor input through a clocked inverter held while LAUNCH is low, two ramps into MIM capacitors of twenty 5.5 um units and one 4.45 um unit whose ratio sets a dead band of 5% of the first edge's delay, a buffered strongarm, and a state of two latch bits held through windows without an edge | LAUNCH SN SP RN NSLOW PSLOW BALANCED DECIDED PULSE VDD VSS |
| `nor3`, `nand3` | three-input logic gates | A B C Y VDD VSS |
| `nor4` | four-input nor | A B C D Y VDD VSS |
| `aoi22`, `oai21`, `aoi42` | and-or-invert gates: not (A and B or C and D), not (A and (B or C)), not (A and B and C and D or E and F) | A to F, Y, VDD VSS |
| `revgate`, `fwdgate`, `keepgate` | the control's complex gates for the reverse moves, the N-well forward move and the keeper's set side | A to I, Y, VDD VSS |
| `inv_delay` | a slow inverter whose rising and falling delays are alike, for the control's band | A Y VDD VSS |
| `bandbit` | the control's band latch, written while CK is high and held by an inverter whose paths to the rails are open while it is written | A CK CKN RNN Q QN VDD VSS |
| `pulsecap`, `pulsecap_ib` | the pulse cap's delay element: a node held at VDD and discharged at a current mirrored from the bias current IB, with the mirror's diode and a longer current source in `pulsecap_ib` | REQ VB (or IB) X CAP VDD VSS |
| `rules` | the control's rule table: the four pump switches and the keeper latch from the move pulses, the threshold state and the six flags | ML MS MP NSLOW PSLOW DECIDED PWF PWR NWF NWR KP AV RN NW_FWD NW_REV PW_FWD PW_REV KEEP VDD VSS |
| `control` | the pump control: the delay error from LONG, SHORT and FLAG, the band, the move pulses and their pulse caps, the band latch, the pair move on the sensor PULSE, the rule table and LOCK on the divider's counter (`doc/control.rst`) | LONG SHORT FLAG P CLK LAUNCH RN PULSE NSLOW PSLOW DECIDED PWF PWR NWF NWR KP AV IB Q2 Q4 NW_FWD NW_REV PW_FWD PW_REV PAIR KEEP LOCK CLRN VDD VSS |
| `mosfet_sweep` | a fixed list of 29 nfet_01v8 and pfet_01v8 drawings that spans the device generator's range, every terminal on a pin | D, G and S of each device (each source and drain column without metal), SUB NW |

The library draws every device in klayout.db (`hilowell.devices`), with the layers and rules of `hilowell.tech`. `hilowell.primitives.dnw_island` draws a deep n-well with its N-well ring, an isolated P-well and taps on named nets. Schematics are SPICE subcircuits in `schematics/`, written apart from the layout. `schematics/replica.spice` and `schematics/mosfet_sweep.spice` are generated by `python -m hilowell.netlist` from the same parameters as the layouts, and `signoff` checks that the committed copies equal fresh ones.

The sweep (`hilowell.sweep.SWEEP`) holds W from 0.42 um to 5 um, L from 0.15 um to 2 um, 1 to 6 fingers, both gate-contact sides, with and without the metal layers, for both polarities. It was chosen once and is kept, so that every landing signs off the same devices in DRC and LVS.

The sensors and the logic cells are row cells (`hilowell.rowcell`): single-finger transistors in an nfet row and a pfet row, wired through a channel of met2 tracks. The logic cells (`hilowell.logic`) share one row height and tie their wells to the rails, so they abut. `hilowell.blocks` places them in a row and wires the blocks above it on met3 and met2, with MIM capacitor groups beside the row where a block needs them. `make` prints the transistor count of every cell and of the generator beside the replica against the budget of 800, and fails above it.

The replica's sign-off figures come from `benches/replica.sp` on the extracted netlist. The sensors' come from `benches/sensors.sp` (both sensors over a grid of VPW and VNW, and a relaunch with LAUNCH high for 170 ns of every 200 ns) and `benches/lockpoint.sp` (the island's sensors and replica together near the fs lock point). Both benches load each sensor output with the extracted comparator, wired as in the generator. `hilowell.sensorbench` turns their lines into figures, and also prints the 10% to 90% rise time of each sensor output at zero bias, whose longer value (`edge_max_ns`) is judged by the `sensor_edge` row.

`benches/logic.sp` checks the truth tables of the logic cells and the flip-flop's capture, hold and reset, and `hilowell.logicbench` counts the wrong outputs. `benches/band_latch.sp` writes the extracted band latch with CK high for 30 ns, holds it through a period and clears it, at sf and ss at -40 C with VDD at 1.14 V and 1.26 V, and the same post counts its wrong levels. `benches/pfd.sp` runs the extracted divider, PFD and replica, with the replica delay set through VDDR by the bench, over the pairing at reset release, delays of 2.7 periods and 311 ns, a ramp from 311 ns to 100 ns, a sweep of small delay errors and a 50 ns reset in operation, and `hilowell.pfdbench` rebuilds each comparison from the printed edges.

`benches/thcomp.sp`, `benches/thcomp_sensors.sp` and `benches/thcomp_search.sp` are written by `python -m hilowell.thcompdeck`. The cases bench runs the comparator on ideal edges at 4% and 6% of an 18 ns delay in both orders, on lone edges and on windows without an edge. It runs the first five cases at a maximum step of 0.05 ns and all cases again at the loop's step of 0.5 ns, and prints the flags of both runs, the pulse widths and the comparator's power. The sensors bench runs it on the sensor cells at zero bias for three windows at both steps. The search bench bisects the dead band between 2% and 8% in both orders at a first-edge delay of 18 ns (`signoff sim --at delay=N` sets another). Each of its runs repeats the period once, so that the period that is read starts with the held edges of the period before. `hilowell.thcompbench` turns the lines of the three benches into figures. All three set `.options bypass=0`, because with bypass on ngspice integrated the ramps in jumps and the flags moved.

The following targets are run by hand, outside sign-off and CI. `make sensors` runs the sensor bench at every corner and at tt with VDD ±5%, and the lock-point bench at fs, and writes the tables and plots of `doc/sensors.rst`. `make thcomp-dead-band` runs the search bench at first edges of 6, 18 and 47 ns at tt, sf, fs, ss, ff, ss_cold and ff_hot, writes the dead band to `doc/thcomp_dead_band.rst`, and prints the figures of the cases bench at ss_cold and ff_hot. `make pfd-steps` runs the pfd bench at its 0.2 ns maximum step and at 0.5 ns at tt and ss_cold, reads each log with `hilowell.pfdbench` rather than by the verdict of `signoff sim`, and prints the figures of both steps and the change of the pulses between them. `make study` runs the plan studies of `benches/buffer_headroom.sp` and `benches/replica_sag.sp` and prints their figures. The sizing of the replica, Equation 2 of the paper and the pump currents are in `doc/sizing.rst`, written by `make sizing`.

The loop is sized with a behavioural model (`hilowell.loopmodel`) before the control and pumps are drawn. It applies the rule table once per comparison to tables that the project's benches measured: the replica delay and both sensor delays over the sensor bench's grid of VPW and VNW, the PFD's gain and offset, and the comparator's dead band. `make loop-data` runs `benches/replica_grid.sp` (the extracted replica with its tap load) and the sensor bench over that grid at tt, sf, fs, ss and ff with VDD and VDDR at 1.14, 1.2 and 1.26 V, and the pfd bench at the five corners, and writes the tables to `doc/loop_data/`. `make loop-model` sizes the pump currents, the pulse cap and the pair-move currents with the model, checks one of its steps against the replica grid bench, and writes `doc/loop.rst`, its plot and `hilowell/loop_sizing.toml`, which the control and the pumps read.

The datasheets are `doc/replica.rst`, `doc/sensors.rst`, `doc/logic.rst` and `doc/loop.rst`, and the design review table is `doc/design_review.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `hilowell/` | the package: `tech`, `devices`, `primitives`, `rowcell`, `sensors`, `logic`, `blocks`, `cells`, `sweep`, `netlist`, `sizing`, `sensorbench`, `sensordoc`, `logicbench`, `pfdbench`, `thcompdeck`, `thcompbench`, `controlbench`, `loopdata`, `loopmodel`, `loopdoc`, `build` |
| `schematics/` | SPICE subcircuits of every cell |
| `benches/` | ngspice decks |
| `signoff/` | `bbgen.toml`, the specification's limits files and `pending` |
| `doc/` | datasheets, the sizing report and the design review table |
| `tests/` | pytest tests, `cases/` for own inputs, `faults/` for fault patches |

`make` builds every layout and netlist into `build/`. `.ci/run` installs what it needs, builds from source, runs the tests and the sign-off of every configuration and prints the open items. At its end it prints the CPU minutes that it used (the user and system time of its children), and it fails above the budget of 120 CPU minutes.
