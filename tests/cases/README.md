# Test cases and where they come from

Every file here is read by a test in tests/. Many are simulator or tool
output, and most of their readers (wrdata tables, `name = value` files,
ngspice logs, SPICE decks that start with their title line) take no comment
line, so the origin of every file is given here. Files whose reader skips
comments (the op-point files and some of the GDS text files) say it in their first lines
as well.

"Reproduced" means we ran the command again on the named commit and got the
same file, except for the checkout's path where xschem or ngspice prints it.
"Not recorded" means the run that wrote the file was not written down when
the file was committed, and we could not make it again exactly. The commit
after each file is the one that added it.

## ngspice output

| File | What it is | How it was made |
|---|---|---|
| branches_tt.log | log of the op testbench with the IOUT load, tt, 125 C, 3.6 V | `make netlist; python3 designs/iref/study/branches.py --corners all` on f9397d8, build/study/branches/tt_loaded/run.log (reproduced; f9397d8) |
| branches_tt_iout_open.log | the same without the IOUT load | the same run, tt_iout_open/run.log (reproduced; f9397d8) |
| branches_ss_res_bcs.log | the same at ss_res_bcs, with the load | the same run, ss_res_bcs_loaded/run.log (reproduced; f9397d8) |
| branches_ss_res_bcs_iout_open.log | the same without the load | the same run, ss_res_bcs_iout_open/run.log (reproduced; f9397d8) |
| branches_garbled.log | branches_ss_res_bcs.log with branch_xm3a garbled (1.48.104) | edited for the test (f9397d8) |
| branches_no_branch.log | branches_ss_res_bcs.log without its branch_xm8a line | edited for the test (f9397d8) |
| crossings_op.log | log of one point of the corner-crossings study, tt, 27 C, 3.3 V | designs/iref/study/crossings.py on an extracted netlist; not recorded. Its figures equal those of the same point run again on f9397d8, though that log has no gmin-stepping notes (f9397d8) |
| crossings_op_warnings.log | the same study at tt, 125 C, 3.6 V, with OSDI vmax warnings and a singular-matrix warning | crossings.py; not recorded (f9397d8) |
| crossings_op_error.log | a crossings deck run with PDK unset, so the kit's .spiceinit loads no model | ngspice in an environment without PDK; not recorded (f9397d8) |
| crossings_op_garbled.log | crossings_op.log with idd garbled (4.08.202) | edited for the test (f9397d8) |
| crossings_op_nan.log | crossings_op.log with one iout set to nan | edited for the test (f9397d8) |
| crossings_op_short.log | crossings_op.log cut after its second iout | edited for the test (f9397d8) |
| study_op.log | log of the op run of unit C of the unit-choice study | designs/iref/study/candidates.py; not recorded (5612d8f) |
| study_op_source_stepping.log | study_op.log with a singular-matrix warning and gmin and source stepping notes added | edited for the test (5612d8f) |
| study_op_transient.log | study_op.log with failed stepping and a transient op added | edited for the test (5612d8f) |
| study_op_no_idd.log | study_op.log without its idd line | edited for the test (5612d8f) |
| study_op_garbled.log | study_op.log with idd garbled (4.08.309) | edited for the test (5612d8f) |
| reorder_ran.log | last lines of a log of a hold run that completed | ngspice under designs/iref/study/reorder.py; not recorded (f8e43c4) |
| reorder_stopped.log | last lines of a log of a hold run that stopped with "Timestep too small" | ngspice under reorder.py; not recorded (f8e43c4) |
| measure_hold.txt | `wrdata hold.txt` table of a hold testbench run, 97 points to 200 us, IOUT ending at 1.477 uA | the hold testbench while it was written; corner and run not recorded (f9397d8) |
| measure_op.txt | the op.txt that the hold deck's echo lines write, with the last currents of measure_hold.txt | the same run; not recorded (f9397d8) |
| measure_garbled.txt | measure_hold.txt with one number garbled on line 4 (1.47x3e-06) | edited for the test (f9397d8) |
| measure_short_row.txt | measure_hold.txt with line 3 one field short | edited for the test (f9397d8) |
| drift_op_-40C.txt, drift_op_27C.txt, drift_op_125C.txt | op points of every device from the op testbench at tt, 3.3 V | `make netlist; python3 designs/iref/study/drift.py` on f9397d8, build/study/drift/op_-40C/op.txt and so on, as the first line of each says (reproduced; f9397d8) |
| drift_op_garbled.txt | drift_op_27C.txt with xm2_2b_gm garbled | edited for the test, as its first line says (f9397d8) |
| sizing_op_tt.txt, sizing_op_ff_res_wcs.txt, sizing_op_tt_rs1.2.txt | op points of every device at tt, at ff_res_wcs, -40 C, and at tt with every Rs segment 1.2 times longer | `make netlist; python3 designs/iref/sizing.py` on f9397d8, build/sizing/tt_27C_3.3V/op.txt, ff_res_wcs_-40C_3.3V/op.txt and tt_27C_3.3V_rs1.2/op.txt, as the first line of each says (reproduced; f9397d8) |
| sizing_op_garbled.txt, sizing_op_no_vth.txt | sizing_op_tt.txt with one number garbled, or one line left out | edited for the test, as their first lines say (f9397d8) |

## Netlists and decks

| File | What it is | How it was made |
|---|---|---|
| branches_iref.spice | the `.subckt iref` to `.ends` lines of the op testbench netlist | build/benches/op.spice of `make netlist` on f9397d8 (reproduced; f9397d8) |
| crossings_bench.spice | the op testbench netlist with the pull-down chain cut to two devices | build/benches/op.spice of `make netlist` on f9397d8, paths made relative and the chain cut short (f9397d8) |
| crossings_cell.spice | a few device, R and C lines of an extracted netlist of iref | cut from an extraction by signoff; not recorded (f9397d8) |
| drift_deck.spice | the drift testbench netlist | build/benches/drift.spice of `make netlist` on f9397d8, with the sch_path and sym_path lines made relative (reproduced; f9397d8) |
| drift_deck_plain.spice | the drift deck with Rs as plain resistors | build/study/drift/plain/bench.spice of `python3 designs/iref/study/drift.py` on f9397d8, paths made relative (reproduced; f9397d8) |
| model_bench.spice | the op testbench netlist without its subcircuits | the first lines of build/benches/op.spice of `make netlist` up to `**.ends` (the same on c26a72d), with its title line written for the test (68e77b2) |
| reorder/cells.spice, reorder/run.sp | an RC step in the form of a signoff run folder | written for the test (f8e43c4) |
| kpex_*.spice except kpex_chain* | a two-transistor cell in the forms klayout-pex and Magic write, with made-up capacitances, and copies garbled, cut or changed for the failure cases | written for the test (68e77b2) |
| kpex_chain.spice, kpex_chain_magic.spice | a two-segment rppd chain in the forms klayout-pex and Magic write, with made-up capacitances and, in Magic's form, the two resistor body nodes | written for the test (48f5427) |
| model_broken.va | a Verilog-A model with an undeclared parameter | written for the test (68e77b2) |

## Tables, reports and layouts typed for the tests

| File | What it is | How it was made |
|---|---|---|
| study_sweep.txt, study_sweep_down.txt | supply sweeps in wrdata form, round values | written for the test (4ef8a7b) |
| study_sweep_garbled.txt, study_sweep_short_row.txt | study_sweep.txt with a letter O in a number, or with its last two rows cut to one short row | edited for the test (4ef8a7b) |
| drift_hand_rising.txt, drift_hand_falling.txt, drift_hand_rs.txt | drift tables in wrdata form | written for the test (f9397d8) |
| drift_hand_rs_garbled.txt | drift_hand_rs.txt with letters O in one number | edited for the test (f9397d8) |
| model_supply.txt, model_temperature.txt, model_temperature_past.txt | model comparison tables in wrdata form, round values | written for the test (68e77b2) |
| model_supply_garbled.txt | model_supply.txt with a letter O in a number | edited for the test (68e77b2) |
| datasheet_config.toml, datasheet_table.md, datasheet_table_garbled.md, datasheet_values.csv, datasheet_values_garbled.csv, datasheet_values_missing_row.csv | a made-up signoff run: configuration, spec table and values | written for the test (0245fdd) |
| datasheet_drift.txt, datasheet_line.txt, datasheet_startup.txt | wrdata tables of the made-up run | written for the test (0245fdd) |
| datasheet_startup_post.txt | post.log of a made-up startup run, with the settle, peak and overshoot lines of floorbias.measure | written for the test (8c0497a) |
| datasheet_sample_1.txt, datasheet_sample_2.txt, datasheet_sample_3.txt | op logs of the made-up run's mismatch samples, round values | written for the test in the form of an ngspice log (0245fdd) |
| datasheet_report.json | report.json of the made-up run, its figures equal to the worst values of datasheet_values.csv | written for the test in the form of signoff's report.json (6cf9eaa) |
| pcell_xor_report.txt | a report in the form floorbias/pcells.py writes, for three points | written for the test in that form (a449b3f) |
| pcell_xor_cut.txt, pcell_xor_garbled.txt, pcell_xor_no_layer.txt, pcell_xor_verdict.txt | pcell_xor_report.txt cut short, with a number garbled, with a layer left out, or with a verdict against its area | edited for the test (a449b3f) |
| pcell_xor_known.txt | the list of known differences from the kit's PCells, empty | written for the test (a449b3f) |
| rings_hand.txt | a psub ring typed as coordinates in GDS text form, contacts at 0.42 um pitch | written for the test (9099786) |
| latchup_strip.txt, latchup_island.txt | the two cases of design review R9 in GDS text form | written for the test, as their first lines say (9099786) |
| lef_block.txt, lef_no_label.txt | a small block for the LEF writer in GDS text form, and the same without one label | written for the test, as their first lines say (e96a01c) |
| rings_garbled.txt, latchup_garbled.txt, lef_garbled.txt, dummies_garbled.txt, widemetal_garbled.txt | GDS text cut off inside a boundary | written for the test (9099786, e96a01c, a796870, 53be2c9) |
