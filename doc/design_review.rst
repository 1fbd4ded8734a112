Design review
=============

Each row below is a case in which the design, as first planned, would fail. The table gives its severity, the fix or the reason for none, and the test or run that covers the case. Where that test does not exist yet, the row names the issue that will build it, or the row of signoff/pending that stands for it until then.

Rows DR-1 to DR-11 were worked with numbers from the kit's files, the flow scripts or short operating-point runs, and their fixes went into the design before any cell was drawn. Rows R2-1 to R2-4 come from a second pass over the plan and have not been simulated yet. Each concerns a part that is not built, so its fix is a rule for that part, and the run in its last column is the one that will show whether the case holds.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-1
     - The headers and the aon_buf_x2 that drives them leave no signal output in use. Yosys opt_clean and the flow's eliminate_dead_logic delete them, so the routed block has nothing to drive VDDV.
     - blocker
     - Those instances carry the keep attribute, and set_dont_touch protects them in PRE_FLOORPLAN_TCL.
     - signoff routed on the SAR control block (every row cell used, all three aon_buf_x2 kept although their outputs are not yet used). The count of headers in the routed database comes with issue 10.
   * - DR-2
     - Our cells are dont_use, so buffer_ports and the repair steps insert kit buffers powered from VDDV on sleep, iso, ret_n and the isolated outputs. In sleep the sleep buffer falls with VDDV, the header turns back on and VDDV hovers, so the clamps let go. The gate-level run cannot see it, because the kit models have no supply pins.
     - blocker
     - DONT_BUFFER_PORTS is set and those nets are dont_touch. Our own always-on net check reads the routed database.
     - The always-on net check (orc/always_on.py) on both routed variants of the SAR control block in make test, and tests/test_always_on.py, where tests/faults/kit_buffer_on_sleep.patch, iso_pins_on_tielo.patch and output_not_isolated.patch plant faults in copies of a clean netlist that must fail.
   * - DR-3
     - A VDD track reaching across the VDDV line shorts VDD to VDDV under any VDDV strap via stack near the cell centre, and its end came within 0.08 um of a VSS stack pad, below M2.b. With the planned strap pitch, most placements of a double-height cell would hit one.
     - major
     - VDDV runs on the Metal1 rails only, joined by Metal2 straps outside the rows. The VDD stripe runs on the VDDV line, and the track spans y = 2.40 to 5.16 um.
     - signoff routed DRC and LVS on the SAR control block, and on its strap variant, in which blocks/sar_ctrl/under_straps.tcl fixes an aon_buf_x2 under each of the three VSS straps (signoff run -D block=straps --only routed in make test). orc/straps.py confirms on the routed database that each strap's Via1 cuts land on both VSS rails of the cell below it.
   * - DR-4
     - With the island 2.04 um from the side edges, a neighbouring o21ai_1, nor2b_1, dlhq_1 or slgcp_1, whose NWell reaches up to 0.30 um past its side, comes within 1.74 um of the island, under the 1.8 um of NW.b1. The NWell of dlhq_1 also starts 1.595 um above its VSS line, so the island needs a vertical limit as well.
     - major
     - The island stays inside x = 2.10 to W - 2.10 and y = 0.21 to 7.35 um (narrowed by P-1). The template program scans sg13g2_stdcell.gds and fails on a kit cell that reaches further.
     - tests/test_template_scan.py, and signoff abutment with o21ai_1, nor2b_1 and dlhq_1 named in library.abuts, which passes for aon_buf_x2 and iso_and_x1.
   * - DR-5
     - In sleep RESET_B sits near 0 V, so only RETN keeps the slave's clear enable off. An NMOS strike of the reference paper's 34.22 fC on that node overcomes its pull-up long enough to drag Q past the trip point of QB2, and nothing restores Q afterwards.
     - major
     - The clear stack inside the latch has a series device gated by RETN. The clear-enable and pass-enable nodes are struck like the storage nodes.
     - cells/rdffr_x1/rdffr_x1.cdl: MN17, gated by RETN, in series with MN16 in the clear stack. A fresh review of the plan struck CE at ss and found it held at 512 fC in both stored values (schematic, before C-2). The Qcrit and paper-charge runs on both enable nodes come with the Qcrit study, on signoff/pending.
   * - DR-6
     - The Yosys and routed netlists carry no supplies. With USE_POWER_PINS our supply ports float and every output is X, and without it no cell can lose power. Toggling a timing notifier that starts at X changes nothing.
     - major
     - The bench build writes a powered copy of each netlist and fails on any unconnected supply. Notifiers start at 0 and are toggled in sleep.
     - Issue 10, by a test with one supply left open that must fail to build, and by the skip-RETN run, which must lose the code. Both are on signoff/pending.
   * - DR-7
     - The Qcrit bisection never simulated its end points. A node that never flips came out near the top of the range, and a broken deck that flips at any charge came out near zero and let both margins pass.
     - major
     - A 0 fC run must hold or the bench fails. The charge then doubles from 1 fC until a run flips, up to 512 fC, and a node that holds at 512 fC is reported as a lower bound and listed apart.
     - tests/test_qcrit.py: the search of orc/qcrit.py against stub circuits that never flip, always flip, flip just either side of a doubling or a bisection step, or print garbage.
   * - DR-8
     - Ten bisection steps over 100 fC leave a step of about 0.1 fC, so a true 0.2 fC margin can read just under the limit and fail, and a margin just under the limit can read well over it and pass.
     - major
     - The search bisects until its bounds are 0.01 fC apart. A margin is the delayed variant's lower bound minus the conventional variant's upper bound.
     - tests/test_qcrit.py: the 0.01 fC resolution, and margins just either side of 0.2 fC.
   * - DR-9
     - Characterising rdffr_x1 on the kit's full grids takes about 1,180 runs per corner, roughly twice the 2-core time planned for all of Release 1, and Release 2's flip-flops would break the 60-minute CI limit.
     - blocker
     - One transient per input slew carries a copy of the cell for each load, and constraint grids are 3 by 3 with warm-started searches. CI prints every step's time, and the 2-core total is measured at the first sequential cell before the next is added.
     - .ci/run prints the time of every step. Characterising rdffr_x1's schematic took 348 s at tt and 281 s at ss on 2 jobs. The 2-core CI total with the cell in waits on its layout, on signoff/pending as orc:run:ci_time_rdffr.
   * - DR-10
     - An even-site rule for cell widths assumed Metal2 tracks on the 0.48 um site grid. The platform's Metal2 tracks are 0.42 um apart, so the rule gained nothing and cost aon_buf_x2 a site.
     - minor
     - The rule is dropped. The track stays at W / 2, which a flip leaves in place at any width.
     - None needed.
   * - DR-11
     - A 0.44 by 0.44 um crossing of track and stripe holds one Via2 cut of about 20 ohm, rated 0.4 mA, below a header whose rush current peaks at 3.6 mA and whose on-resistance is already close to its limit at the slow corner.
     - minor
     - Track and stripe are 0.64 um wide, with two cuts at each crossing. The block reports its in-block switch resistance.
     - blocks/sar_ctrl/vdd_cuts.tcl draws the two cuts at every crossing, and doc/sar_ctrl.md counts them. The resistance figure needs the headers and comes with issue 10, on signoff/pending.
   * - R2-1
     - Sleep can start in the middle of a conversion. The state register, an rdffr_x1, still says converting on wake, but the bit pointer in kit flip-flops comes up random, so done never rises or rises with a wrong code. A bench that only sleeps after a finished conversion passes.
     - major
     - Rule for the SAR control block: the bit pointer is built from rdffr_x1 like the rest of the state, and the sleep-wake bench also sleeps after the fifth bit and must finish with the right code.
     - The RTL with rdffr_x1 for every register, the bit pointer included, is on branch wip/rdffr-block and waits on the cell's layout (orc:rule:bit_pointer_retained). The mid-conversion sleep-wake run comes with issue 10, on signoff/pending.
   * - R2-2
     - If a Via2 cut is missed, or a later legalisation moves a double-height cell after its cuts are placed, its VDD track no longer meets the stripe and the latch or header has no supply. The powered netlist is written with VDD on every instance and the always-on net check reads signal nets only, so no planned check would notice.
     - major
     - Rule for the block flow: the cuts go in after the last step that can move a cell, and an own check on the final routed database fails unless every VDD pin of our cells reaches the VDD port through metal and vias without touching VDDV.
     - Issue 10, by that check, with a planted missing cut that must fail. Until then vdd_cuts.tcl fixes our cells in place before it draws their cuts, and signoff routed LVS fails on an aon_buf_x2 whose VDD pin is cut off.
   * - R2-3
     - The wake sequence gives an order but no wait. If RETN rises while VDDV is still coming up, the VDDV buffers still hold RESET_B near 0 V, so !RESET_B & RETN clears the retained state. The gate-level header model brings VDDV up at once, so simulation cannot show it.
     - major
     - Rule for the retention flip-flop and the block: a minimum time from SLEEP falling to ISO falling and RETN rising, taken from a slow-corner wake run with the block's VDDV load, is stated in the rdffr_x1 datasheet and given to the header model.
     - Issue 4 for the datasheet's sleep and wake table. The wake run and the header model's delay come with issue 10, on signoff/pending.
   * - R2-4
     - In sleep with Q at 1, a strike on the pass-enable node opens the pass gate, and the unpowered master's output PMOS conducts from Q to VDDV at 0 V. Q falls, QB2 flips and cuts the restoring stack, so the delay does not help. With the enable nodes left out of the storage-node list, qcrit.worst_margin_fc can miss this.
     - major
     - Rule for rdffr_x1 and its study variants: a second transmission gate driven directly by RETN sits in series with the pass gate, and both enable nodes count in qcrit.worst_margin_fc.
     - cells/rdffr_x1/rdffr_x1.cdl: MN15 and MP15, driven by RETN and RETNB, in series with the clocked pass gate. A fresh review of the plan struck PE and PEB at ss and found both held at 512 fC (schematic, before C-2). The margin over both enable nodes comes with the Qcrit study, on signoff/pending.
   * - P-1
     - The island's vertical limit of y = 0.21 to 7.35 um keeps NW.b1 from a flipped kit row, but the ptap Activ under each VSS rail reaches y = 0.15 um across the whole width, so an island drawn to the limit sits 0.06 um from it, under the 0.24 um of NW.f. The template scan found it on its first run.
     - major
     - tech/template.toml narrows the island to y = 0.39 to 7.17 um, and the scan checks NW.f against the ptap as well as NW.b1 against the kit's reach.
     - tests/test_template_scan.py (the kit scan passes, and a template with the island 5 nm nearer either ptap fails), and signoff drc of aon_buf_x2.
   * - P-2
     - On the kit's CoreSite, detailed placement put some aon_buf_x2 on odd rows, flipped, with their VSS rail on a kit VDD line and their Metal1 supply pins touching rails of the other net, and check_placement passed.
     - blocker
     - Double-height cells name their own site CoreSite_2h (0.48 by 7.56 um, SYMMETRY Y), written to lef/orc_sites.lef from tech/template.toml and read before the cell LEFs. A block gives it to initialize_floorplan as an additional site.
     - tests/test_rows.py: the mixed netlist of tests/cases/placement/ placed by OpenROAD with the site has every VSS rail on a VSS line (orc/rows.py), and the same netlist with aon_buf_x2 on CoreSite shows the misplacement.
   * - P-3
     - The LEF carried no antenna data, so the router's antenna repair saw no gate on any of our input pins.
     - major
     - The LEF writer traces each signal pin's net through the layout and writes ANTENNAGATEAREA and ANTENNADIFFAREA as the kit does.
     - tests/test_lef.py: a hand count on aon_buf_x2, the gate sums of both CDLs, and the kit's own lines on sg13g2_buf_2 and sg13g2_and2_1.
   * - P-4
     - The Liberty had no power_down_function on its outputs, so a power-aware tool could not tell which supply an output dies with.
     - minor
     - Every output carries the function of its related power and ground pins, for example "!VDD + VSS" on X of aon_buf_x2.
     - tests/test_liberty.py and tests/test_characterise.py, and signoff liberty (OpenSTA reads it without a warning).
   * - P-5
     - The kit comparison read the kit's Liberty, which is 7 to 9 % slower at fanout 4 than the kit's own cell extracted and simulated on our bench, paired the slowest arcs of two cells whatever their pins, and read buf_2 at 0.001 pF.
     - major
     - The peers are extracted and characterised on our bench and compared arc by arc on paired pins at fanout 4 and at the largest load. The kit's Liberty figure stands in a column of its own.
     - make compare-check (orc/crosscheck.py), a second transient of iso_and_x1 and sg13g2_and2_1 at the largest load, in make test; tests/test_compare.py and tests/test_crosscheck.py.
   * - P-6
     - A specify delay edited by hand in a committed Verilog model passed make test, because the model was only regenerated when its Liberty changed and signoff's liberty check asks only that a delay lie within its table's range.
     - major
     - The build writes each model to build/verilog/ with its delays taken again from the built Liberty, and signoff compares it with the committed one under [[rebuilt]].
     - The fault tests/faults/specify_edit.patch, which must fail rebuilt in signoff faults.
   * - P-7
     - The flow's global_connect skips every dont_touch instance (ODB-0383), so all our cells in the SAR control block were left with their supply pins unconnected once PRE_FLOORPLAN_TCL had made them dont_touch.
     - blocker
     - blocks/sar_ctrl/pdn.tcl joins the VDD, VDDV and VSS pins of each of our instances to the nets of those names directly, and maps the kit cells' VDD pin to VDDV by the global rule.
     - signoff routed LVS on the SAR control block (1812 devices match).
   * - P-8
     - The flow places filler cells after detailed routing. The router put a Via1 pad 0.035 um inside the edge of an and2_1, and the kit's decap_4 filled the site beside it with Metal1 0.13 um from its own edge, 0.165 um apart, under the 0.18 um of M1.b.
     - major
     - The block fills with sg13g2_fill_1 and sg13g2_fill_2 only, which draw nothing but the rails on Metal1. The block loses its decap.
     - signoff routed DRC on the SAR control block and its strap variant.

A fresh review of the block as built, given only the requirements and the block's files, gave rows B-1 to B-6. B-1, B-2 and B-5 were shown by experiment on copies of the routed results, the others by reading and by measuring the routed databases.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - B-1
     - The testbench held iso low, so it still passed with every ISO pin tied to 0, or with done leaving the block without its iso_and_x1.
     - major
     - The testbench raises iso for three clocks in the middle of the first conversion and again after done, checks that every output reads 0 meanwhile, and checks that the conversion goes on underneath and ends with its code.
     - tests/test_sar_bench.py, with tests/faults/sar_iso_tied_low.patch and sar_done_not_isolated.patch, which must fail on the RTL and on a Yosys netlist.
   * - B-2
     - The always-on net check judged only nets that touch an always-on port or one of our outputs, so ISO pins fed by a kit tie cell, or an output port driven straight by a kit buffer, passed.
     - major
     - Every ISO pin must be driven by an aon_buf_x2 alone whose input is the iso port, and every output port by an iso_and_x1 alone.
     - tests/test_always_on.py, with iso_pins_on_tielo.patch and output_not_isolated.patch.
   * - B-3
     - Nothing places one sw_hdr_x8 on every row pair. With SLEEP as its only signal, global placement would gather the headers near the sleep buffer, and the strap test would move some of them.
     - major
     - None yet, because the header does not exist. Issue 10 places the headers by Tcl at fixed positions before global placement and counts them per row pair.
     - Issue 10, on signoff/pending as orc:block:vddv_pin.
   * - B-4
     - The VDDV pin sits on the Metal2 ring, and the flow's IR analysis of VDDV takes it as the source. With the headers in, VDDV must have no pin and the figure would mean nothing.
     - major
     - None yet. When the headers come, pdn.tcl gives pins on TopMetal1 and TopMetal2 only, VDDV leaves PWR_NETS_VOLTAGES, and the switch resistance comes from our own run.
     - Issue 10, on signoff/pending as orc:block:vddv_pin and orc:run:block_switch_ohm.
   * - B-5
     - The strap test has exactly as many double-height cells as VSS straps, takes them in name order, and puts none under a VDD strap, so Via2 under the Via3 stack of a VDD strap is never checked by DRC.
     - minor
     - None yet: the block has three double-height cells. When rdffr_x1 brings 22 more, the strap test takes one cell of each kind and also fills the VDD strap columns.
     - The strap test that takes one cell of each double-height kind under the VSS and the VDD straps is on branch wip/rdffr-block with the rdffr_x1 registers and waits on the cell's layout. Listed here until then.
   * - B-6
     - dont_touch.tcl froze every output net of our cells, so once the registers are rdffr_x1 the resizer could not buffer their Q nets (busy has 8 loads and got a kit buffer in both runs).
     - minor
     - Only the X nets of aon_buf_x2, the Y nets of iso_and_x1 and the always-on port nets are dont_touch.
     - The dont_touch line of the floorplan log, 27 nets.

A fresh review of the plan for rdffr_x1, given only the requirements, the plan and its first CDL, gave rows C-1 to C-5, and the delay sweep gave C-6 and C-7. Each was worked with ngspice runs on the schematic at ss (1.08 V, 125 C) unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 28 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C-1
     - With the forward stage two high, as first planned, the pass path (master output inverter through two transmission gates in series) could not pull the latch node LQ past the trip point of QB2, and LQ stayed at 0.39 V at tt. The flip-flop could not be written.
     - blocker
     - A third device gated by PE in the PMOS stack and one gated by PEB in the NMOS stack turn the forward stage off while the pass path writes. In sleep PE is low and PEB high, so the stacks restore LQ as before.
     - tests/test_benches.py, where the ret bench (benches/ret_retention.sp) stores a 0 and a 1 through a clock edge on the schematic. signoff logic and arcs judge it once the cell has a layout.
   * - C-2
     - With a fast QB2 the delay stage hardly helped. LQ's Qcrit gained 7.7 % and 8.0 % over the latch without delay, and a longer delay made it worse, because once LQ passes QB2's trip point both stacks are off and LQ floats whatever the delay.
     - major
     - QB2's inverter is long and weak (W 0.30 um, L 0.80 um), so that a short glitch passes before QB2 cuts the restoring stack, and Q is driven from QB1, so the slow QB2 stays off the clock-to-Q path.
     - doc/rdffr_delay_sweep.md (make delay-sweep): 12.4 % gain at ss with the chosen L of 0.4 um. qcrit.delay_gain_pct itself comes with the Qcrit study, on signoff/pending as orc:seu.
   * - C-3
     - The third device of C-1 cut LQ's restoring current, and Qcrit fell 10 to 14 % below the two-high stacks, under a conventional latch of the same widths.
     - major
     - The stack devices are widened to 0.96 um (PMOS) and 0.64 um (NMOS). PE turns the stacks off during a write, so the width costs no write strength.
     - doc/rdffr_delay_sweep.md, the margin over a conventional stand-in (+3.24 fC at ss). qcrit.worst_margin_fc on the study variants comes with the Qcrit study.
   * - C-4
     - The series nodes MN25S and MP23S follow LQ through a device that is on in sleep, and PX and MN16S reach LQ when a strike drives them past a rail. MN25S flipped at 10.16 fC, below LQ itself, in the first CDL. None of them was on the strike list.
     - major
     - Rule for the Qcrit study: those four nodes are struck like the storage nodes and count in qcrit.worst_margin_fc.
     - The Qcrit study, on signoff/pending as orc:rule:strike_nodes.
   * - C-5
     - A strike just above Qcrit can leave LQ between the trip points of QB1's and QB2's inverters, where one stack is held off by QB1D and the other by QB2, so nothing drives LQ. In one run at ss LQ stayed at 0.50 V for 12 ns, and a reading 2 ns after the strike can take such a run for either outcome.
     - major
     - The search counts a run as held only if LQ is within 20 % of VDD of its stored rail 2 ns after the strike, so a floating LQ counts as flipped. How long LQ can float is not measured.
     - tests/test_qcrit.py for the rule; the time LQ floats is on signoff/pending as orc:weakness:rdffr_x1_lq_float.
   * - C-6
     - The long gates of QB2's inverter and of the delay stage leak through their oxide. With QB2 at W 0.42 um and L 0.80 um the sleep current at ss rose from 3.06 to 4.32 nA, close to the 5 nA of ret.sleep_leak_na.
     - major
     - QB2's inverter is 0.30 um wide, and the delay stage's L is 0.4 um, the shortest that gives the sweep's best Qcrit. The ret bench then reads 0.62 nA at tt and 3.70 nA at ss on the schematic.
     - tests/test_benches.py, which runs the ret bench on the schematic and compares its sleep current with an operating point. The ret_leak row in signoff judges the extracted netlist once the cell has a layout.
   * - C-7
     - The slave is written through two transmission gates in series while its stacks are off, and the write is only kept once QB2 has flipped. The minimum CLK high pulse and RESET_B low pulse come out two to four times those of sg13g2_dfrbp_1, and CLK to Q 1.4 to 1.7 times.
     - minor
     - None in this release: a faster write path needs wider pass gates and a stronger master output, which cost leakage and area. The figures stand in the datasheet and the kit comparison.
     - The characterisation of the schematic with orc/characterise.py, checked by orc/seqcheck.py (tests/test_seqcheck.py), on signoff/pending as orc:weakness:rdffr_x1_write.
   * - C-8
     - The schematic fails the model's tt hold (-1.9 ps) after an edge storing 1 and removal (15 ps) after a clear with the clock low.
     - major
     - None yet. The characteriser presets the master with the clock high.
     - signoff/pending, orc:rebuilt:rdffr_x1_model.
