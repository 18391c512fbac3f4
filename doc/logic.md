# ctrl: the logic of clepipe

ctrl is the macro's only logic (architecture plan, section 7 "Logic, model, measurements"):
combinational, static pins, sky130_fd_sc_hd cells. Its sources are rtl/ctrl.sv; its
self-checking bench is tests/tb_ctrl.sv; the stock OpenROAD flow (ORFS, platform sky130hd)
takes it to a routed block (flow/); flow/to_spice.py turns the routed netlist into
spice/ctrl.spice, which every analog bench simulates.

## What it does

| output | function | drives |
|---|---|---|
| ben | en (through its own output buffer) | bias block, cells' enable devices (high = on) |
| benb | not en | bias block, the output sinks' pull-down (design review R9) |
| ga1_k, gb1_k | trim_k and en | cell 1's C1 and C2 bank switches, bit k |
| ga2_k, gb2_k | trim_k and en | cell 2's C1 and C2 bank switches, bit k |

A bank line high switches its capacitor in, so the cut-off falls as the code rises. Each
bank and bit has a driver of its own (module ctrl_drv, kept through synthesis by
SYNTH_KEEP_MODULES), so a fault or load on one bank's gates cannot pull another's.

**With en low every bank line is low** (switch off), whatever the trim pins do. Design
review R9 asks for every gate line at a defined off level with en low. The first hand
netlist buffered the trim pins straight through, so with en low the bank gates followed
the trim pins: defined only while something drives them. Gated by en, they are at vss in
power-down even with the trim pins undriven or changing, and a floating trim pin reaches
only an and2's series nfet stack, which en holds off. With en high ctrl does what the
hand netlist did. The cost is that the banks switch in when en rises, with the bias; the
startup bench's settling from en (settle_en) covers that (figures below). The analog
blocks are unchanged: they hold their own gate lines through ben and benb.

## The bench

tests/tb_ctrl.sv computes every output's expected value from en and the code itself and
checks all 22 outputs, failing on any X or Z: (1) reset, en low and code 0 from time 0;
(2) every code 0..31 at en low, at en high and at en low again; (3) the trim pins at Z,
then at X, with en low: every bank line must be a known 0. 99 steps, 2178 checks. A
watchdog at 100 us of simulated time ends a bench that does not finish. benches/logic.py
compiles it with Icarus (iverilog -g2012) and prints `failures = N`; it exits non-zero,
with no figure, when iverilog or vvp is missing, the compile fails, or the simulation does
not reach its end. Both failure modes were tried: with iverilog off PATH the bench
exits 1 ("iverilog is not on PATH"), and a copy of the bench held past its end exits 1 at
the watchdog ("the simulation did not finish"). The flow bench runs the same bench on the routed netlist with the kit's
cell models (FUNCTIONAL, UNIT_DELAY=#1).

    make rtl-test                        # build/logic
    signoff sim signoff/clepipe.toml logic --corner tt -j 2 --out build/<fresh>

## The flow

flow/config.mk, through `make -C $FLOW_HOME DESIGN_CONFIG=... WORK_HOME=... FLOW_ROOT=...`
(flow/flow.py does it in the bench's own folder, or build/flow by `make flow`, always on 2
cores so that every run places alike):

- die 60 x 60 um, core 50 x 50 um, placement density 0.35: the 27 pins set the size;
- CORNERS = slow fast: ss -40 C 1.60 V (the nearest view below the 1.7 V supply, and
  slower than ss 100 C 1.60 V: and2_1 rise 0.311 against 0.305 ns at one table point) and
  ff -40 C 1.95 V (the fastest view, for hold); setup and hold margins 0.1 ns;
- Yosys' own SystemVerilog reader (through slang the kept module's name changes, design
  notes); SYNTH_KEEP_MODULES = ctrl_drv; SKIP_CTS_REPAIR_TIMING = 1 (no clock net).

Constraints (flow/ctrl.sdc): ctrl has static pins, so the budget is what a user expects of
such pins, a change reaching every output within one cycle of a 100 MHz control clock:
a 10 ns virtual clock, 3 ns input delay (the control register's clock-to-output and the
wire to the macro), 3 ns output delay (the gate lines' wiring across the macro), 0.1 pF
on every output, inputs driven by sky130_fd_sc_hd__buf_1, and a 5 % derate on every
delay (late x 1.05, early x 0.95). No figure of the filter depends on these nanoseconds.
The 0.1 pF is the flow's own load, not the macro's: cell 1's C2 bank lines carry more
(gb1_4, which drives two of the widest switches, the most), and the flow never sees the
biquads' gates, so the slack it reports is for 0.1 pF on each output. On transistors, with
the whole macro as the load and the inputs driven as above, the path from trim4 to gb1_4
misses its 4 ns at ss -40 C 1.60 V, a supply below the specification's range, and meets it
at ss 1.70 V (-40 C and 105 C).

flow/flow.py then prints: the router's DRC count; the worst setup and hold slack per corner
from flow/sta.tcl (OpenSTA on the routed database, with the flow's OpenRCX parasitics and
the derate); the number of unconstrained endpoints; whether the committed spice/ctrl.spice
equals what flow/to_spice.py makes from this run's netlist; the bench's failures on the
routed netlist. It exits non-zero when a tool is missing, the flow fails or a report is
missing. Rows: signoff/clepipe.toml, "the logic (ctrl)".

The routed block (doc/ctrl-layout.png, `make ctrl-png` after `make flow`): 50 cells,
20 and2_1 (the bank drivers), 22 buf_2 (output buffers of the flow's buffer_ports), 6
clkdlybuf4s15_1 (its input buffers), 1 buf_4 (repair_design, splitting en's fan-out), 1
inv_1 (benb); taps and fill are physical only and not in the netlist.

![ctrl routed](ctrl-layout.png)

## The SPICE netlist

flow/to_spice.py reads the routed Verilog (6_final.v) and writes subckt `ctrl` with the
macro's port order (vdd vss en trim0..trim4 ben benb ga1_0.. gb2_4); each cell is
`x<instance> <pins in the kit's subckt order> sky130_fd_sc_hd__<cell>`, the order read from
the kit's sky130_fd_sc_hd.spice, VPWR and VPB on vdd, VGND and VNB on vss. It refuses a
netlist with assign statements, a cell not in the kit, or other ports
(tests/test_to_spice.py). `make flow-spice` rewrites spice/ctrl.spice; the file says so in
its header.

## Figures

| figure | value | command |
|---|---|---|
| logic.failures | 0 | `signoff sim signoff/clepipe.toml logic flow --corner tt -j 2 --out build/lg_sim1` (1 min 3 s wall for both benches) |
| flow.drc_violations | 0 | same |
| flow.setup_slack_slow_ns / hold_slack_slow_ns, for 0.1 pF on each output, not the macro's own loads (the Constraints paragraph above) | 1.5144 / 7.1552 ns | same |
| flow.setup_slack_fast_ns / hold_slack_fast_ns, for 0.1 pF on each output, not the macro's own loads | 3.1981 / 6.4041 ns | same |
| flow.unconstrained_paths | 0 | same |
| flow.spice_equal | 1 | same |
| flow.gate_failures | 0 | same |
| power.p_mw, power.ictrl_ua (tt) | 1.3322 mW, 0.00039 uA | `signoff sim signoff/clepipe.toml power startup --corner tt -j 2 --out build/lg_power` (3 min 45 s wall) |
| startup (tt): iq_off_na, outcm_off_v, settle_us, settle_en_us | 0.971 nA, 0.900 V, 5.748 us, 9.873 us | same |
| startup (ff_hot): iq_off_na, outcm_off_v, settle_us, settle_en_us | 309.1 nA, 0.901 V, 5.638 us, 8.913 us | `signoff sim signoff/clepipe.toml startup --corner ff_hot -j 2 --out build/lg_startup_ffhot` (4 min 2 s wall) |
| planted fault ctrl_trim_swap, logic.failures | 32 (gb2_1 and gb2_2 wrong at the 16 codes where bits 1 and 2 differ, en high); row logic_failures fails | patch -p1 on a copy of the project, then `python3 benches/logic.py`; and signoff's own planted copy in `signoff run signoff/clepipe.toml --only faults -j 2 --out build/lg_faults` (its faults/ctrl_trim_swap/run.log: "fail logic_failures: 32 (at most 0) at tt") |

The faults check as a whole was stopped after 11 min 51 s: its clean half re-runs the
rows of the whole configuration (dc, power, trim at every corner) on an unpatched copy,
which is the whole sign-off's work on 2 cores. So signoff's verdict on the faults check is
not had; the planted copy's row failed as it must, and the clean row passes (logic.failures
= 0 above).

The flow alone: `python3 flow/flow.py` (make flow) took 53 s wall on 2 cores, of which
ORFS reports 25 s in its steps.
