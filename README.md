# orbitretentioncells

orbitretentioncells is a library of power-gating and retention cells for IHP SG13G2. Its cells are placed in the rows of sg13g2_stdcell beside the kit's own cells, and they let a digital block switch its supply off and keep its state while it sleeps.

In a switched block the Metal1 rail between two rows carries the virtual supply VDDV, which PMOS header switches feed from the true supply VDD. VDD stays on during sleep and also supplies the retention latches and the always-on gates. It reaches our cells only on a Metal2 track at the middle of the cell, never on a shared rail. A cell that holds a PMOS on VDD needs an NWell island of its own, well clear of the row's VDDV well, so it is two rows high with rails VSS, VDDV and VSS. Every number of the row template is in tech/template.toml.

A 10-bit SAR control block, built from the kit's cells and ours, is placed and routed with OpenROAD to show that the cells work in a real block.

## Cells

Release 1 has four cells. aon_buf_x2 and iso_and_x1 are drawn, characterised and pass every check of `signoff run signoff/cells.toml` that concerns them, including the routed block. rdffr_x1 has its schematic, characteriser, model and benches, but its layout is not finished, so it is not yet in signoff/cells.toml. sw_hdr_x8 follows, and the run stays SIGNOFF OPEN until both exist.

| cell | rows | supplies | function | state |
| --- | --- | --- | --- | --- |
| aon_buf_x2 | 2 | VDD, VSS | X = A, keeps driving while VDDV is off | built |
| iso_and_x1 | 1 | VDDV, VSS | Y = A & !ISO, held low while ISO is high, also with VDDV off | built |
| rdffr_x1 | 2 | VDDV, VDD | rising-edge DFF, RESET_B low clears, RETN low retains | schematic and views, layout unfinished |
| sw_hdr_x8 | 2 | VDD to VDDV | PMOS header, off while SLEEP is high | not started |

Release 2 adds sw_hdr_x2, sw_hdr_ack_x4, iso_or_x1, rdffr_hard_x1, rdff_x2 and aon_inv_x1.

## Tools

The project runs Magic, Netgen, ngspice, KLayout (with its Python module), OpenSTA, Yosys, Icarus Verilog, OpenROAD and OpenROAD-flow-scripts (in $FLOW_HOME, which must be set) as they are installed on the machine, with the IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2. Python 3 with pytest runs the unit tests.

The library is signed off by `signoff`, a command the project needs but does not contain. `signoff run signoff/cells.toml` judges the whole library. Only a run that ends with SIGNOFF PASS is signed off. A run that ends with SIGNOFF OPEN has failed only on items that stand in signoff/pending, each with its reason, and those rows are the work still open.

## Building and testing

Two commands are needed, both run from the repository root.

| command | what it does |
| --- | --- |
| `make` | sets up pytest, draws the layouts, extracts them, writes the LEF of each cell and of the double-height site, characterises Liberty at tt and ss, fills the specify blocks of the Verilog models, and places and routes the SAR control block and its strap variant |
| `make test` | everything `make` does, then the unit tests, the block's checks and `signoff run signoff/cells.toml` |

Layouts, extracted netlists and freshly built views go to build/ only. The Liberty and LEF files in lib/ and lef/ and the Verilog models in cells/NAME/ are committed, and signoff checks that they match the ones just built. A model is rebuilt from the committed one with its specify delays taken again from the built Liberty, so a delay edited by hand fails that check. After a change that moves them, `make views` copies the built files over the committed ones.

Double-height cells name their own site, CoreSite_2h (0.48 by 7.56 um), whose LEF is lef/orc_sites.lef. A block must read it before the cell LEFs and give it to `initialize_floorplan -additional_sites`, so that the placer puts every double-height cell on a row pair with VSS at both edges. On the kit's CoreSite alone the placer flips some of them onto odd rows, with VSS on a kit VDD line, and `check_placement` does not notice. `python3 -m orc.rows DB.odb` checks that every VSS rail of every instance lies on a VSS line of the rows, and tests/test_rows.py places a small mixed netlist both ways with OpenROAD.

`make test` fails on SIGNOFF FAIL and passes on SIGNOFF OPEN, so read signoff/pending beside its result. It also runs `make compare-check`, which simulates one ratio of the kit comparison again in a single ngspice transient and fails if it lies more than 5 % from the ratio of the tables.

rdffr_x1's retention latch is the delayed dual-feedback latch of the reference paper, and doc/rdffr_delay_sweep.md gives the sweep of its feedback delay at tt and ss that set the delay stage, made by `make delay-sweep` (about 16 minutes on 3 jobs, not part of `make test`). The characteriser handles flip-flops: CLK to Q, clear, setup, hold, recovery, removal and pulse widths, with 3 by 3 constraint tables whose searches start from a neighbour's result and stop at 1 ps. Its setup, hold, recovery and removal probes start the master with the clock high, and rdffr_x1 fails at the hold and removal that they give after other histories, such as a last clock edge that stored 1 or a clear while the clock was low (signoff/pending). `make lib-check` simulates the flip-flop's constraints and pulse widths again against the built tables (orc/seqcheck.py). benches/ret_retention.sp keeps a 0 and a 1 through 1 us of sleep and reads the sleep current; tests/test_benches.py runs it on the schematic.

`make compare` extracts the kit cells named as peers, characterises them on our bench into build/compare/, and writes doc/kit_comparison.md, which compares each of our cells with its peer arc by arc at fanout 4 and at the largest load. `make datasheets` writes cells/NAME/datasheet.md from the committed views, the comparison and the figures of the last signoff run.

## SAR control block

blocks/sar_ctrl/ holds the 10-bit successive-approximation control of doc/sar_ctrl.md. Its outputs leave through iso_and_x1 and its controls sleep, iso and ret_n through aon_buf_x2. Its registers are kit flip-flops and VDDV is a block pin until rdffr_x1 and sw_hdr_x8 exist, and signoff/pending says so.

`make` runs it through the stock OpenROAD flow with our LEF, Liberty and GDS added, in build/sar_ctrl/. Yosys maps it onto sg13g2_stdcell, and our cells are dont_use there and in the resizer. dont_touch.tcl keeps our instances and the always-on and isolated nets from being removed or buffered, and DONT_BUFFER_PORTS is set. pdn.tcl draws the grid of the row template: VDDV on the Metal1 rails joined by a Metal2 and Metal3 ring outside the rows, VSS on its rails and TopMetal1 straps, and VDD on 0.64 um Metal3 stripes along every VDDV line, tied to the TopMetal1 straps and the TopMetal ring. vdd_cuts.tcl then fixes our cells and puts two Via2 cuts where each VDD track crosses its stripe, before global routing. The flow's final IR analysis runs on VDD and VDDV as well as VSS and stops `make block` when a supply pin reaches no grid. The signoff fault tests/faults/no_vdd_cuts.patch removes the cuts in a copy and must see that stop. The block fills with sg13g2_fill_1 and sg13g2_fill_2 only, because a decap placed after routing can sit too close to a router's Via1 pad.

A second run of the same flow, the strap variant, fixes an aon_buf_x2 under each VSS strap, where the strap's via stack lands on the cell's VSS rails. signoff judges the base run's routed block in `signoff run signoff/cells.toml`, and `make test` runs routed on the strap variant with `signoff run signoff/cells.toml -D block=straps --only routed`, before the full signoff run so that build/signoff/cells holds the full run's report.

`make test` also runs the Icarus testbench on the RTL, on the Yosys netlist (1_2_yosys.v) and on the routed netlist (6_final.v) with the kit's models and ours (`make sim-rtl sim-synth sim-routed`). The comparator sequence 0, 1, 0, 1 and so on must give code 0101010101 and the inverted one 1010101010, dac must show each trial, and done must rise once per conversion. The testbench also raises iso in the middle of the first conversion and again after its done, and checks that every output reads 0 meanwhile and that the conversion finishes with the expected code. `make test` then runs `python3 -m orc.always_on` on both routed databases. That check fails if any kit cell drives or loads sleep, iso, ret_n, a net driven by aon_buf_x2 or a net driven by iso_and_x1. It also fails if an ISO pin of iso_and_x1 is driven by anything other than one aon_buf_x2 whose input is on iso, or if an output port is driven by anything other than one iso_and_x1 (`--unisolated` names exempt output ports, none by default). `make block-report` writes doc/sar_ctrl.md from the routed database.

## CI

.ci/run builds a fresh clone with `make` and `make test`, with an empty HOME, after installing the packages it needs. It prints the time of every step and signoff/pending at the end.

On 2 cores a whole CI run took 964 s: install 10 s, the targets of `make` 428 s (390 s of it the two flow runs of the SAR control block, 28 s characterisation at both corners) and `make test` 526 s. `make test` holds the unit tests (212 s), the block's gate-level runs and checks, the strap variant's routed check, signoff with its three faults and the kit peers' characterisation. That is `CI=true taskset -c 0,1 bash .ci/run` on a clean clone of main at commit e6e20d4, with the step times it printed, well inside the 60-minute limit. rdffr_x1 is not characterised in that run, because its layout is unfinished, so the 2-core time with the flip-flop in is still to be measured.

## Repository

| path | holds |
| --- | --- |
| tech/template.toml | the row template |
| tech/peers/ | descriptions of the kit cells that the comparison characterises beside ours |
| cells/NAME/ | layout program, CDL, Verilog model, cell description and datasheet of each cell |
| orc/ | the Python package: Magic writer, LEF writer, characteriser, Liberty writer, specify generator, row check, kit comparison and its second simulation, datasheet writer, the block's always-on net check, strap check and report |
| benches/ | the decks of signoff's own benches |
| blocks/sar_ctrl/ | RTL, testbench, flow configuration and Tcl steps of the SAR control block |
| lib/, lef/ | committed Liberty, cell LEF and the site LEF |
| signoff/ | cells.toml, seu.toml, their locked limits and the pending list |
| tests/ | unit tests, with tests/cases/ for our inputs, tests/fixtures/ for files from elsewhere and tests/faults/ for planted faults |
| doc/ | the design review table, the comparison with the kit's cells and the block report |
| .ci/run | the CI script |
