Design review
=============

R1 to R10 are the findings of the design review of the plan of the current
reference, which worked concrete cases by reading, hand calculation and short
schematic runs on the kit's models. A second reading of the plan added three
cases (S1 to S3). Each row gives the failing case, how bad it is, what was
changed, and the test or run that covers it. Every one of these tests and
runs is built, and the runs are described in the design note (doc/iref.md).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Startup bench at tt, 27 C, 3.6 V. Sink loads returned to VDD - 1.0 V
       and source loads fixed at 1.0 V sit outside the rails while VDD is
       below 1 V, so the output junctions kick NG and a core without its
       injector still reaches 1 uA.
     - high
     - Loads are clipped to the rails, max(V(supply) - 1.0 V, 0) for sinks
       and min(1.0 V, V(supply)) for sources. The op bench already uses the
       clipped loads.
     - tests/faults/startup_open.patch leaves the injector's drain off NG
       in the layout, and the faults startup_open_ramp and
       startup_open_hold of signoff/iref.toml must fail the sentinel rows
       startup_ramp_sentinel and startup_hold_sentinel, the start-up rows
       at tt, 27 C, 2.7 V (doc/verification.md). In the ``.ci/run`` of
       d850ad1 both fault runs printed no settle, every output ending
       within 4 pA of zero, while the clean run settles in 11.97 us there
       (design note, R1).
   * - R2
     - Op at ss_res_bcs, 125 C, 3.6 V with the sink return hung from the
       supply node counts 2.9 uA of sink current in the supply current.
     - high
     - The block's VDD pin has its own 0 V source and ``idd`` is read there.
       The loads hang from the bench supply ahead of it.
     - designs/iref/study/branches.py of 4a479c0 at ss_res_bcs, 125 C,
       3.6 V: ``idd`` 6.3799 uA against a branch sum of 6.3797 uA,
       unchanged without the IOUT load (design note, R2 table).
   * - R3
     - 20 um channels and a 900 um pull-down lie outside the hv models'
       range (L and W per finger at most 10 um).
     - high
     - The library refuses L over 10 um and W over 10 um per finger. Long
       channels are series stacks. The core unit is two series 10/10 um
       devices (two series 20/10 um devices in 2 fingers on the first
       pass).
     - tests/test_devices.py (l = 10.01, w/ng = 10.01, ``nokit``).
       designs/iref/study/candidates.py of 11588e8 (units A to C) and of
       719a096 (C and D): line sweeps at 15 corners and three
       temperatures, core alone and loaded, and two 40-seed sets for each
       candidate unit (design note, unit choice). On the extracted netlist
       of 4a479c0 at all 15 corners and three temperatures: 1.05 %/V core
       alone (``line --at held=1``) and 1.66 %/V loaded (line_sensitivity
       row of the ``.ci/run`` of d850ad1); 40-sample mismatch with the
       sign-off seeds and with ``--seed 101`` (design note, R3).
   * - R4
     - 1 us ramp to 2.7 V at ss_res_wcs, 125 C. The ramp lifts the sense node
       through the pull-down's gate capacitance and the injector never fires
       (31.8 us settle).
     - high
     - The sense node has a capacitor to VSS several times its coupling to
       VDD, so it stays low through a fast ramp.
     - ``signoff sim signoff/iref.toml startup --corner ss_res_wcs --at
       temp=125 --at vdd=2.7 --at ramp=1u`` on 4a479c0: SN at 0.803 V at
       the ramp end and settle 15.813 us after extraction, 0.677 V and
       14.833 us on the schematic (design note, R4). The settle is longer
       than on the first pass (0.249 us), because the second pass limits
       the injector's current. The startup_ramp row is held by CI at every
       corner. Single 1 ms ramps at
       -40 C that stopped in the solver on some extractions converge since
       the decks got rshunt (design note, simulator settings).
   * - R5
     - Hold bench at ss_res_wcs, -40 C, 2.7 V with trapezoidal integration
       rings point to point by 7 %, so a 2 % final-value test rejects a good
       circuit.
     - high
     - ``method=gear`` in ``[spice] options`` of signoff/iref.toml. The final
       value is the mean of the last 10 us.
     - The hold testbench at ss_res_wcs, -40 C, 2.7 V prints the operating
       point, the 10 us mean and the last point of every output, equal to
       one in the sixth digit in both starts on 4a479c0 (design note, R5). The second start at this point stopped in the
       solver in the ``.ci/run`` of commit d3e4f86, and the hold testbench
       runs at reltol=1e-4 since (design note, simulator settings).
   * - R6
     - Eight rppd segments are 1.2 % more resistance than one long device
       because of their contact heads, and the plain Eq. 2.18 misses by -19
       to +39 % in moderate inversion.
     - high
     - The schematic carries the same 8 segments as the layout. The current
       is centred in ngspice. The sizing script uses each device's own
       threshold and overdrive.
     - designs/iref/study/segments.py of 719a096 and the op testbench of
       the ``.ci/run`` of d850ad1: one long device reads 1.55 % high,
       extraction lowers the outputs by 0.4 % (design note, R6 table).
       ``PYTHONPATH=. python3 designs/iref/sizing.py`` of 4a479c0: the
       corrected form lies within 0.85 % of ngspice at tt and at
       ff_res_wcs, -40 C, and predicts -22.67 % against -22.68 % for 20 %
       longer rppd segments; the plain forms miss by +18 and +44 % (design
       note, sizing).
   * - R7
     - One cascode bias branch per polarity at the unit current takes the
       supply current to 9.0 uA against 8 uA.
     - medium
     - The core has no cascodes and no bias branch of its own.
     - The supply_current row of signoff/iref.toml on the extracted netlist
       at all 15 corners (6.36 uA at worst, ss_res_bcs, in the ``.ci/run``
       of d850ad1), and ``designs/iref/study/branches.py --corners all`` of
       4a479c0 on the schematic at 125 C, 3.6 V: ``idd`` within 0.013 % of
       the branch sum and unchanged without the IOUT load at every corner
       (design note, R7).
   * - R8
     - A ResArray that draws six of eight segments and writes its netlist
       from the drawing matches in LVS.
     - high
     - Netlists of primitives are written from their parameters alone.
     - The resarray_drop_segment fault of signoff/primitives.toml deletes
       one segment from the ResArray drawing while the netlist keeps eight,
       and LVS of resarray_8 then fails (faults check of the primitive
       sign-off). tests/test_primitives.py holds that a netlist stays the
       same when a drawn instance is deleted.
   * - R9
     - The kit's LU.b passes a 1 x 100 um N+ strip tied 5 um off one end.
     - medium
     - Our own rule holds every part of an N+ area. Long NMOS stacks get ties
       along their length.
     - tests/test_rule_latchup.py: our rule flags the strip with the
       85 x 1 um part beyond 20 um, worked out by hand, and the island; the
       kit deck flags the island only. ``make check-latchup`` passes the
       reference, whose psub ring runs along the pull-down strips, and the
       primitive cells (doc/verification.md).
   * - R10
     - Seven NMOS and five PMOS 20/20 units with the pull-down and Rs take
       about 8,800 um2 before rings and routing, against the 10,000 um2
       stretch row.
     - low
     - The area of each candidate is counted with its start-up, and compared
       with the drawn area.
     - designs/iref/study/candidates.py sums the drawn device areas of
       each candidate (8575 um2 for the first pass's unit on 11588e8, 3856
       um2 for the second pass's unit with its start-up on afb3d15). The
       drawn block is 9952.8 um2 (iref.area_um2 of the ``.ci/run`` of
       d850ad1), so the stretch row is met. The first pass was 22031 um2.
   * - S1
     - ``settle`` is printed once for each output under one name. Two dead
       source outputs print nothing, the two live sinks print 15 us, and the
       start-up rows pass with half the outputs dead.
     - high
     - The startup and hold benches test the final value of all four
       outputs first and print no ``settle`` at all when any one fails.
     - floorbias.measure gives no settle for any run of a deck when one
       output fails its final-value test (tests/test_measure.py, one dead
       output and a dead run in either order). R1 shows it on a real run.
   * - S2
     - A start-up pull-down biased from a copy of the core current is off in
       the zero state. With SN at VDD nothing lowers it, the injector stays
       off and the zero state persists.
     - high
     - The pull-down conducts from VDD at zero core current (its gates are
       on VDD). No part of the start-up is biased from the core.
     - The hold testbench's second start holds SN at VDD as well. The
       startup_hold row was met at every corner in the ``.ci/run`` of
       d850ad1, at worst 19.993 us (ss_res_wcs, 125 C, 2.7 V) after
       extraction (design note, start-up).
   * - S3
     - No check sees a missing dummy. The PCell XOR compares single devices,
       netgen drops shorted dummies, and extraction ignores them.
     - medium
     - A layout rule that finds the requested number of dummies at each row
       end with the unit's size and pitch, run on iref and the primitives.
     - ``make check-dummies``, part of ``make check-rules`` in CI, holds
       the NMOS row, the PMOS row and the Rs array of iref and the rows of
       the primitive cells to their tied dummies; it passes on d850ad1.
       tests/test_rule_dummies.py fails a row with one dummy missing at
       either end, untied, of another size or one grid step off the pitch
       (doc/verification.md, dummies).
