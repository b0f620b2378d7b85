Calibration controller
======================

steer_cal (rtl/steer_cal.sv) trims the seven MSB units of steer_dac once after reset. For each unit it runs a
4-bit successive-approximation search of the unit's trim against the binary sum plus one LSB, twice with the
sense loads exchanged, and stores the rounded average of the two codes. It is clocked by CAL_CLK at 2 MHz, has
an asynchronous active-low reset, and holds the stored codes on TRIM[27:0] until the next reset. The search is
the same as model/search.py, which the testbench uses as its reference.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - cal_clk
     - input
     - CAL_CLK, 2 MHz
   * - rst_n
     - input
     - RST_N, asynchronous, low resets
   * - decision
     - input
     - DECISION from the SR latch behind the StrongARM, high when load A carries more current
   * - trim[27:0]
     - output
     - TRIM, unit k on bits 4k+3 to 4k
   * - sel[6:0]
     - output
     - SEL, one-hot on the unit under calibration
   * - cal_mode
     - output
     - CAL_MODE, high while calibrating
   * - swap
     - output
     - SWAP, low in pass A and high in pass B
   * - bypass_n
     - output
     - BYPASS_N, high while calibrating (sense loads open), low in normal operation
   * - strobe
     - output
     - STROBE, the StrongARM's clock, high to decide
   * - cal_done
     - output
     - CAL_DONE, high once every unit is stored

The parameter WAIT_CYCLES (default 32) sets the wait after reset in CAL_CLK rising edges. The product keeps
the default. It must be 3 or more, because the two stages of the reset synchroniser count towards it, and
elaboration stops with an error below that.

Sequence
--------

While RST_N is low, every trim is at code 8, and SEL, CAL_MODE, SWAP, BYPASS_N, STROBE and CAL_DONE are low.
After RST_N rises, steer_cal counts WAIT_CYCLES rising edges (16 us) and then calibrates units 0 to 6 in turn.
SEL selects unit 0 and CAL_MODE and BYPASS_N rise on the third edge, at the start of the wait, because parking
units 1 to 6 pulls the bias down for some 6 us (doc/calibration.rst), and the wait must cover that recovery as
well as the start-up. A unit takes 20 cycles (10 us). The table gives the events in cycles from the rising edge at
which the unit's calibration starts, which is the edge that selects it for units 1 to 6 and the 32nd edge for
unit 0.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Event
   * - 0
     - SEL one-hot on unit k, CAL_MODE and BYPASS_N high, SWAP low, unit k's trim at 8 (the first trial)
   * - 2, 4, 6, 8
     - pass A trial of bit 3, 2, 1, 0 applied (the kept bits with the trial bit set)
   * - 3.5, 5.5, 7.5, 9.5
     - STROBE rises on the falling edge, 750 ns after the trial
   * - 4, 6, 8, 10
     - STROBE falls, and the decision that the SR latch holds is registered
   * - 10
     - pass A code kept, SWAP high, unit k's trim back at 8
   * - 12 to 20
     - pass B, the same search
   * - 20
     - unit k stores (code_A + code_B + 1) >> 1, and SEL moves to unit k+1

The decision is read as unit_larger = DECISION XOR SWAP, and the trial bit is kept when unit_larger is low, so
both passes search in the same sense although pass B exchanges the loads. After unit 6, on the 172nd rising edge
after RST_N rises (about 86 us), CAL_MODE, SEL, SWAP and BYPASS_N fall and CAL_DONE rises. The trims then hold
the stored codes and the controller stays idle until the next reset.

A falling RST_N clears every register at once, in any state. Its release passes through a two-stage
synchroniser, so the controller leaves reset on the second rising edge after RST_N rises. Note that a simulation
in which RST_N is low from time zero, with no falling edge, reaches the preset outputs only at the first CAL_CLK
rising edge, when the synchroniser's reset branch runs.

STROBE is the XOR of two registers. The one on the falling edge toggles in the second cycle of each bit, and the
one on the rising edge copies it, so each edge changes only one input of the XOR and STROBE cannot glitch.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Reset
     - Content
   * - reset_sync
     - 2
     - 0
     - reset synchroniser, clearing every other register
   * - state
     - 2
     - WAITING
     - WAITING, CALIBRATING or FINISHED
   * - wait_count
     - 5
     - 0
     - edges counted in the wait
   * - step
     - 5
     - 0
     - cycle within the unit, 0 to 19
   * - trial, mask
     - 4, 4
     - 8, 1000
     - current trial code and its trial bit
   * - code_a
     - 4
     - 0
     - pass A code of the current unit
   * - trim, sel, swap, cal_mode, cal_done
     - 28, 7, 1, 1, 1
     - 8 each, 0
     - outputs (BYPASS_N is CAL_MODE)
   * - strobe_rise, strobe_fall
     - 1, 1
     - 0
     - STROBE on the falling edge and its copy on the rising edge

Testbench and reset test
------------------------

Run both with::

    signoff sim signoff/steer.toml logic --corner tt

benches/logic.py compiles rtl/steer_cal.sv with each testbench in Icarus (``iverilog -g2012``), runs them with
vvp, and prints the figures below. It exits non-zero when iverilog or vvp fails, when an output line or a case
line can't be parsed, or when fewer cases are checked than the case file holds.

The self-checking testbench (benches/steer_cal_tb.sv) reads tests/cases/logic_units.txt, which
``python3 -m model.cases`` writes from model.search. Each line is one unit: its balance in trim steps with the
half-step cell included, the comparator offset in steps, whether the decision is free or stuck, and the stored
code with both pass codes. The file holds the units of the design review (R2 at balance 11.5 with an offset of
+3 steps, R11 on either side of a half step, S1 stuck high and low), both ends of the trim range, and 280 units
drawn from a fixed seed, 42 calibrations in all. tests/test_logic_bench.py checks that the committed file equals a
fresh one. The testbench's comparator answers each strobe from the selected unit's current trim, exactly as
model.search.step_comparator does, and the SR latch holds the answer until the next strobe.

Each calibration is checked for the following:

- every trial code, both pass codes and the stored code of each unit, against the model;
- the other units' trims (stored codes before the unit, 8 after it) at every strobe;
- CAL_MODE rising on the third edge after RST_N, the first strobe after the 35th (the default wait of 32), and
  no strobe before the wait;
- each strobe rising on a falling edge 750 ns after the trim change (1750 ns after SEL or SWAP for a pass's first
  bit), and falling half a cycle later on a rising edge;
- CAL_DONE on the 172nd edge, with SEL, CAL_MODE, SWAP, BYPASS_N and STROBE low and the codes held for 20 cycles;
- the preset outputs while RST_N is low, before each calibration.

The first calibration is cut by RST_N falling in pass B of unit 3 while STROBE is high. The outputs must be
at their preset 5 ns later and stay there, and the full calibration that follows must store every code. RST_N
is released at a different phase of CAL_CLK for each calibration.

The reset test (benches/steer_cal_reset_tb.sv) starts with RST_N high and every register unknown, and leaves
DECISION unknown until the first strobe. It samples all 43 output bits 10 ns after each clock edge and 10 ns
before the next, for 6 cycles with RST_N low and for 100 cycles after it rises, then again after RST_N falls
during calibration, for 6 cycles low and 200 cycles after the release. reset_unknown_outputs counts the output
bits that were unknown (x or z) in any sample.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - bench_failures
     - 0
     - logic_bench (at most 0)
   * - cases_checked
     - 294
     -
   * - checks
     - 43036
     -
   * - cal_done_us (last calibration, from its RST_N release)
     - 85.543
     -
   * - reset_unknown_outputs
     - 0
     - logic_reset (at most 0)
   * - reset_samples
     - 1250
     -

The figures are from ``signoff sim signoff/steer.toml logic --corner tt`` at commit 9267825, which took
3.8 s of CPU time.

The fault swap_xor_dropped (tests/faults/swap_xor_dropped.patch) removes the XOR with SWAP. Pass B then runs
away from the balance, and the testbench reports 14126 failures on a patched copy, so logic_bench fails.

Flow
----

``make flow`` runs the stock OpenROAD flow (OpenROAD-flow-scripts in ``$FLOW_HOME``, platform sky130hd) with
flow/config.mk on one thread, through the KLayout DRC, in build/flow (``FLOW_WORK`` moves it).
benches/flow.py runs the same target in the run folder and prints the figures, so you can also run::

    signoff sim signoff/steer.toml flow --corner tt

The flow's top is steer_logic (rtl/steer_logic.sv), which places steer_cal and the sine sequencer sine_seq
(doc/sequencer.rst) side by side with their own ports and a shared RST_N. Yosys reads the RTL with read_slang
and maps for area (ABC_AREA). The flow times two corners together, slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V), and repairs hold with a margin of 0.1 ns. Timing repair runs after the clock tree, with the
SDC read again, so the port budgets count from the tree's mean arrival (at_mean_arrival of /opt/signoff/sdc.tcl).
Synthesis keeps to inverters, buffers, two- and three-input NAND and NOR gates, a21oi, o21ai, XOR, XNOR, mux2i and
the flip-flops, in their smallest sizes, because the router's pin access runs twice and costs about 1.5 s of CPU
time for each distinct cell and orientation. A run of ``make flow`` with the full library took 440 s of CPU time
(75 distinct cells and orientations), and one with this list 236 s (41). The core is filled to 25% at a
placement density of 0.40, because at 35% with speed mapping the sequencer's table and multiplier left the router with over
2000 met1 shorts after each pass.

flow/steer_logic.sdc sets CAL_CLK to 500 ns and CLK to 100 ns, each with 0.2 ns of setup and 0.05 ns of hold
uncertainty. The two clocks are asynchronous groups, and no path crosses between them. Cells and nets have 5%
early and late derates, every input has a buf_4 driver and every output 20 fF. The budgets count from each
clock's mean arrival.

.. list-table::
   :header-rows: 1

   * - Port
     - Budget
     - Reason
   * - decision
     - input delay 250 ns min, 400 ns max
     - the SR latch answers within 150 ns of the strobe, which rises at 250 ns, and holds until the next strobe
   * - steer_cal outputs
     - output delay 0 ns min, 100 ns max (CAL_CLK)
     - static levels for the switch drivers, the trim DACs and the StrongARM
   * - seq_en, freq, amp, d
     - input delay 1 ns min, 30 ns max (CLK)
     - launched by the host's registers on CLK, at most 30 ns of its logic and wiring
   * - dac_code
     - output delay 0 ns min, 70 ns max (CLK)
     - data_path samples it on the next edge of CLK after a long route
   * - seq_busy
     - output delay 0 ns min, 50 ns max (CLK)
     - read by the host's status logic before its own flops
   * - rst_n
     - max delay 50 ns, no hold check
     - asynchronous, reaches only the two reset synchronisers

The half-cycle paths run from the rising-edge registers to strobe_rise on the falling edge, and from
strobe_rise to strobe_fall and the STROBE port.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - violations (routing, KLayout DRC, antenna nets and pins)
     - 0
     - flow_violations (at most 0)
   * - setup_slack_ns, worst of both corners
     - 27.93
     - flow_setup (at least 0)
   * - hold_slack_ns, worst of both corners
     - 0.074
     - flow_hold (at least 0)
   * - cells (tap cells included)
     - 3178
     -
   * - area_um2
     - 14804.2
     -

The figures are from ``make flow`` on steer_logic with the flow settings of commit 743f908, which took 428 s of
CPU time (421 s of wall time), against about 115 s for steer_cal alone. The clean-clone CI run of commit 743f908
gave the same slack and violations (bench flow, 443 s side by side with the other benches). steer_cal alone gave 471 cells, 49.98 ns of setup slack (the 50 ns bound on
RST_N) and 0.122 ns of hold slack.
