Self-test controller
====================

The controller, biorix_bist (rtl/biorix_bist.sv), sits between the system and the macro and runs March C- on all 32 words when the tester raises test_run. Every input of the macro (CE, WE, A, D, MARGIN and SLEEP) is driven by a flip-flop of the controller, so the macro's 0.3 ns hold after the clock edge is met by the flow rather than by the system. Q goes from the macro straight to the system, and the controller only observes it.

Ports
-----

The parameter WAKE_CYCLES (100) sets the cycles that a run waits with the macro awake before its first access, and must cover the macro's wake-up time at the clock in use.

========================  =========  =========================================================================================
Port                      Direction  Function
========================  =========  =========================================================================================
clk                       input      the macro's clock, 100 MHz
reset_n                   input      synchronous reset, active low, clears every flip-flop
test_run                  input      tester pin, a rising edge starts a run and the controller owns the macro while it is high
test_margin               input      tester pin, drives the macro's MARGIN during a run (high to screen weak columns)
test_done                 output     high once a run has finished, until the next run or reset
test_pass                 output     test_done with no mismatch
test_fail                 output     a read returned other data than written
test_fail_address[4:0]    output     address of the first failing read
test_fail_element[2:0]    output     March element of the first failing read (0 to 5)
system_ce                 input      the system's chip enable
system_we                 input      the system's write enable
system_address[4:0]       input      the system's word address
system_data[7:0]          input      the system's write data
system_margin             input      the system's MARGIN, used outside a run
system_sleep              input      the system's SLEEP, used outside a run
macro_ce                  output     to the macro's CE
macro_we                  output     to the macro's WE
macro_address[4:0]        output     to the macro's A
macro_data[7:0]           output     to the macro's D
macro_margin              output     to the macro's MARGIN
macro_sleep               output     to the macro's SLEEP
macro_q[7:0]              input      from the macro's Q, which also goes to the system
========================  =========  =========================================================================================

Normal operation
----------------

Outside a run the controller registers system_ce, system_we, system_address, system_data, system_margin and system_sleep on every rising edge and passes them to the macro. A system access therefore reaches the macro one cycle after the system presents it, and its read data appears on Q within 4.0 ns of the following edge. The system must allow for that cycle of latency.

SLEEP gates the macro's clock without a latch, so a change of SLEEP while CLK is high cuts that cycle short or adds a clock edge. The controller therefore changes macro_sleep only at an edge where macro_ce is low before and after it, so that the cycle cut short or added is a deselected one. An access that the system asks for together with system_sleep is dropped, as the macro would ignore it. macro_sleep rises one cycle later than system_sleep when the cycle before was an access, and macro_ce stays low in the cycle in which macro_sleep falls. Outside a run the system keeps the wake-up time itself, since a read before it has passed returns unknown data (doc/model.rst).

While test_run is high, the system's accesses and system_sleep are ignored and the macro is awake. When test_run falls, the controller returns the macro to the system at the next edge. A run that is cut short this way leaves test_done low.

Self-test sequence
------------------

A run applies March C- with word-wide solid data, 0x00 for 0 and 0xFF for 1:

=======  ==========  ==========  ========
Element  Order       Operations  Accesses
=======  ==========  ==========  ========
M0       ascending   w0          32
M1       ascending   r0, w1      64
M2       ascending   r1, w0      64
M3       descending  r0, w1      64
M4       descending  r1, w0      64
M5       ascending   r0          32
=======  ==========  ==========  ========

A run first waits until the macro has been awake for WAKE_CYCLES cycles, counted from reset or from the edge at which macro_sleep fell, whichever is later, since the macro's bias may take up to 1 us (the limit of the row wake_up) to settle after sleep and the macro may have been asleep before reset. At 100 MHz the first access then comes 1.02 us after the macro woke. Each cycle issues one access, so a run is 320 accesses. The controller compares Q with the expected word at the edge after the one at which the macro captured the read, which leaves the macro the full cycle against its 4.0 ns access time. The first mismatch latches test_fail, its address and its element, and later mismatches leave them unchanged. The run always completes all six elements. When the wait has already run out, test_done rises at the 324th rising edge that sees test_run high (3.24 us at 100 MHz). A run started with the macro asleep ends at the 424th edge, and one started two cycles after the release of reset at the 421st. The results are held until the next run or reset. MARGIN stays at test_margin throughout the run.

Coverage
--------

With solid backgrounds the March detects stuck-at and transition faults of every cell, address decoder faults, and idempotent, inversion and state coupling faults between cells of different words. Coupling between bits of the same word is not covered, because each write sets all eight bits to the same value. Data retention and neighbourhood pattern faults are not targeted.

Testbench
---------

tb/bist_tb.sv places the controller around the macro's model (model/biorix.sv, built-in parameters) and injects each fault from the testbench, through hierarchical references to the model's storage or a remapped address at its A input. Every word is set unknown before each run, as at power-up. A separate checker compares every access that reaches the macro with the March C- sequence (order, address, data and MARGIN), so a departure from the algorithm counts even where the verdict is right. One failure is counted for each wrong verdict, wrong first failing address or element, run that does not finish in 520 cycles, run with a departure from the sequence, or read that returns unknown data. The checker also counts as a departure a run in which macro_sleep is high after the start, or an access less than 1 us (the limit of the row wake_up) after the last edge that saw macro_sleep high. The testbench also writes two words and reads one back through the system port. A further system case writes a word, raises system_sleep together with a second write, which must be dropped, holds the macro asleep while the system's pins change, and reads the first word back 1 us after waking. At every edge of the whole test, a change of macro_sleep beside an access (macro_ce high at that edge or the next) counts as a failure.

=====================================================  =======  ==============  =======
Fault                                                  MARGIN   First failure   Element
=====================================================  =======  ==============  =======
none                                                   low      pass
none                                                   high     pass
none, macro asleep until the run starts                low      pass
word 20 bit 7 stuck at 1                               low      20              M1
words 20 (bit 7) and 4 (bit 1) stuck at 1              low      4               M1
word 31 bit 5 stuck at 0                               high     31              M2
word 0 bit 4 cannot rise                               low      0               M2
word 7 bit 0 cannot fall                               low      7               M3
words 7 (bit 0) and 11 (bit 6) cannot fall             low      11              M3
rise of word 3 bit 2 sets word 22 bit 2                low      22              M1
rise of word 25 bit 3 sets word 9 bit 3                low      9               M3
fall of word 30 bit 5 clears word 14 bit 5             low      14              M4
fall of word 3 bit 6 sets word 17 bit 6                high     17              M5
address 12 selects word 28                             low      28              M1
=====================================================  =======  ==============  =======

M0 only initialises the array. The coupling fault from word 25 to word 9 is the one that needs a descending element. Its aggressor lies above its victim, so in any ascending element the victim is written after the aggressor has already set it. M3 is the first element in which the aggressor rises before the victim is read. The pairs of faults check that the first failure is taken in the element's own order.

The testbench prints one line per case and ``failures = N``. The reset test, tb/bist_reset_tb.sv, holds reset_n low with every other input unknown, then drives the inputs, makes a system write and a full run with test_margin high. It counts each of the 28 output bits that is unknown at any sample from the first reset edge to the end, and prints ``unknown_outputs = N``.

The planted fault tests/faults/march_ascending.patch runs M3 ascending. It makes the bench miss the coupling fault from word 25 to word 9, and the sequence checker flags every run.

Implementation
--------------

flow/bist.tcl runs the controller through the stock OpenROAD flow for ihp-sg13g2 (flow/config.mk) on two cores, in build/bist_flow, and prints the routed figures from the finish stage's metrics and the detailed router's count. It fails when any figure cannot be read, or when the metrics disagree with the finish report or the router's log. Its parsing is tested by tests/bist_flow.test. The flow repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners together. After the clock tree is built, flow/post_cts.tcl reads the constraints again, so the port budgets count from the tree's mean arrival, and then repairs timing.

flow/bist.sdc sets a 10 ns clock, derates of 5 % early and late on cells and nets, a sg13g2_buf_4 driver on each input and 10 fF on each output. The port budgets are:

==============================  =========  =========  ==============================================================
Ports                           Max (ns)   Min (ns)   Reason
==============================  =========  =========  ==============================================================
macro_* outputs                 1.0        -0.5       stable 0.3 ns after the edge, plus 0.2 ns of skew between the macro's clock pin and the controller's tree. macro_sleep, which the macro does not capture, is held to the same budget
macro_q inputs                  4.0        0.5        Q is valid 4.0 ns after the edge and holds until the next read changes it, no earlier than sense enable plus its delay to Q (0.79 and 0.57 ns at the fastest crossing run, ff_cold_hv in doc/crossings.rst)
system and tester inputs        4.0        0.0        registered on the same clock
tester outputs                  4.0        0.0
==============================  =========  =========  ==============================================================

The routed results below come from one run of ``tclsh flow/bist.tcl``, the command of the bench bist_flow, in a copy of rtl/ and flow/ with SLEEP and the wake-up wait (2026-12-25). The flow times its own slow and fast corners.

==================  ==============  ================================
Figure              Value           Where
==================  ==============  ================================
setup_slack_ns      3.84 ns         slow corner, input to register
hold_slack_ns       0.090 ns        fast corner, input to register
route_violations    0               detailed router
cells               522             7377 um2, 63 flip-flops
CPU time            90.6 s          two cores
==================  ==============  ================================

Before the repair the 17 macro outputs were the only endpoints that missed hold, by up to 0.338 ns at the fast corner (macro_margin). The repair inserted 34 buffers, and the routed macro outputs keep 0.12 to 0.17 ns of hold slack there. Q reaches its registers with 4.37 ns of setup slack at the slow corner and 0.76 ns of hold slack at the fast corner. These path figures come from the repair's log and from report_checks in OpenSTA on the routed netlist of the same run with its SPEF, outside the flow script.
