Control logic
=============

The control logic starts bowfin-pll, picks its band, calibrates its loop gain and reports lock. It is synthesisable SystemVerilog in rtl/, with bowfin_ctrl as its top level. Everything runs on the 100 MHz reference except a small counter and its synchroniser, which run on fb. The logic drives enable, force, force_b, vsel, band, trim and nsel of bowfin_pll, and it is read and written over a small synchronous bus.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - ref_clock
     - in
     - Reference clock (ref of bowfin_pll). Clocks the sequencer, the counters' control, the lock detector and the registers.
   * - fb_clock
     - in
     - Divider output (fb of bowfin_pll). Clocks only the fb counter and its synchroniser.
   * - reset_b
     - in
     - Asynchronous reset, active low.
   * - bus_select, bus_write
     - in
     - An access takes place on every rising edge of ref_clock with bus_select high. It is a write when bus_write is high.
   * - bus_address[3:0]
     - in
     - Register address.
   * - bus_write_data[15:0]
     - in
     - Write data.
   * - bus_read_data[15:0]
     - out
     - Read data, registered. It is valid after the rising edge that took the read and holds until the next read.
   * - enable
     - out
     - Enables the phase detector. High only while the loop is closed.
   * - force_vc, force_vc_b
     - out
     - Drive force and force_b of the filter, which connect vc to vset. The complement comes from its own flip-flop.
   * - vsel[1:0]
     - out
     - Selects vset: 0 for 0.50 vdd, 1 for 0.35 vdd, 2 for 0.65 vdd. The value 3 is never driven.
   * - band[3:0]
     - out
     - Band of the ring. The frequency falls as the code rises.
   * - trim[5:0]
     - out
     - Pump current trim, Icp = 20 uA x (16 + trim) / 16.
   * - nsel[1:0]
     - out
     - Divider ratio, N = 5 + nsel.
   * - lock, loss_of_lock
     - out
     - Lock, and the sticky loss-of-lock flag. Both also appear in the status register.

The names force_vc and ref_clock avoid the SystemVerilog keywords force and ref. Every output comes from a flip-flop, so the analog blocks never see a glitch from the state decoding.

Start-up sequence
-----------------

After reset, and after every restart, the sequencer runs through the states below. The state code is readable in the status register.

.. list-table::
   :header-rows: 1
   :widths: 8 18 10 10 14 40

   * - Code
     - State
     - enable
     - force
     - vsel
     - Length
   * - 0
     - bias wait
     - 0
     - 1
     - 0.50 vdd
     - 1000 reference cycles (10 us), while the bias starts and vc settles
   * - 1
     - band search
     - 0
     - 1
     - 0.50 vdd
     - six counts of 256 cycles, each after 16 cycles of settling
   * - 2
     - gain calibration
     - 0
     - 1
     - 0.35 vdd, then 0.65 vdd
     - two counts of 2048 cycles, each after 1024 cycles of settling, then the division
   * - 3
     - vset settling
     - 0
     - 1
     - 0.50 vdd
     - 1024 cycles
   * - 4
     - closed loop
     - 1
     - 0
     - 0.50 vdd
     - until a restart

vset comes from a ladder tap of about 34 kOhm through a transmission gate, and C1 charges through it and the filter resistor. The tap and the filter's 10 kOhm with C1's 48 pF alone give a time constant of 2.1 us, so every change of vsel is followed by 1024 cycles (10.24 us) before a count starts, and the loop closes only after vc has settled back to 0.5 vdd. Force is released and enable is raised on the same reference edge.

A band override skips the band search, and a trim override skips the gain calibration. With both set, the sequence goes from the bias wait straight to vset settling.

Band search
-----------

With vc forced to 0.5 vdd, the search finds by successive approximation the highest band code whose fb count over 256 reference cycles is at least 256. Starting from code 8, each of the four trials sets the next bit and keeps it when the count is at least 256, because the frequency falls as the code rises. The band found and the band above it are then counted again, and the one whose count is nearer to 256 is kept (the lower code on a tie). The search takes six counts and about 17 us.

Gain calibration
----------------

The calibration counts fb over 2048 reference cycles with vset at 0.35 vdd (count_low) and at 0.65 vdd (count_high), and sets

.. code-block:: text

   difference = count_high - count_low
   code       = (CAL_NUMERATOR + difference / 2) / difference - 16

in integer arithmetic, which rounds the quotient to the nearest integer. A code below 0 is clamped to 0 and a code above 63 to 63, and either sets cal_fail. A difference of zero or less sets cal_fail with code 63. N does not enter the formula, because the counts are of fb and already carry 1/N. CAL_NUMERATOR is the one line of rtl/bowfin_ctrl_pkg.sv, which the model reads with a regular expression. It must stay below 57344 so that the rounded dividend fits in 16 bits. The division is a restoring divider whose compare is registered, and it takes 32 cycles. Each quotient bit takes two, one to register the difference and its borrow and one to select the remainder and shift in the bit.

Lock detection
--------------

In the closed loop the fb counter is sampled every 256 reference cycles without a gap. The lock detector adds each window's count less 256 to a running difference, which is never cleared between windows. It is cleared at every restart and is idle outside the closed loop, so the forced voltages of the search and the calibration never count against it.

Lock is declared when four windows in a row each count exactly 256, that is, when the running difference has held still for four windows. From then on the detector is armed, and a move of two or more from the value at lock clears lock and sets loss_of_lock. A count of 255 or 257 alone does not. The flag is sticky until it is cleared over the bus. When restart on loss is enabled, a loss restarts the sequence from the bias wait, which clears the detector, cal_fail and the timeout flag. A loss of lock is only possible after a first lock, so a loop that never locks never restarts itself. Lock can be declared again after a loss when restart is disabled, and the new value at lock is then the reference.

Registers
---------

Every register is 16 bits wide. Bits not listed read as 0, and writes to read-only registers and unused addresses are ignored.

.. list-table::
   :header-rows: 1
   :widths: 9 18 8 45 20

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0
     - CONTROL
     - rw
     - [0] restart on loss of lock. Writing 1 to [1] restarts the sequence, and writing 1 to [2] clears loss_of_lock. Both read as 0.
     - 0x0000
   * - 1
     - DIVIDER
     - rw
     - [1:0] nsel, N = 5 + nsel. It reaches the divider at once, also in the closed loop. With restart on loss of lock off, a loop whose band cannot reach the new N x 100 MHz stays unlocked. Write 1 to CONTROL[1] after changing N.
     - 0x0003 (N = 8)
   * - 2
     - BAND
     - rw
     - [3:0] band override value, [8] override enable
     - 0x0008
   * - 3
     - TRIM
     - rw
     - [5:0] trim override value, [8] override enable
     - 0x0018
   * - 4
     - NUMERATOR
     - ro
     - CAL_NUMERATOR
     - the value in rtl/bowfin_ctrl_pkg.sv
   * - 5
     - STATUS
     - ro
     - [2:0] state, [4] lock, [5] loss_of_lock, [6] cal_fail, [7] timeout
     - 0x0000
   * - 6
     - CODES
     - ro
     - [3:0] band in use, [13:8] trim in use
     - 0x1808
   * - 7
     - CAL_DIFFERENCE
     - ro
     - count_high - count_low of the last calibration, signed
     - 0x0000
   * - 8
     - LOCK_DIFFERENCE
     - ro
     - running difference of the lock detector, signed, modulo 2^16
     - 0x0000

An override reaches the outputs one reference cycle after the edge that takes the write. The band and trim in use are the override values while an override is enabled, and otherwise the results of the last search and calibration (8 and 24 before the first).

Clock-domain crossings
----------------------

The fb domain holds only a free-running 14-bit counter, a two-flop synchroniser for the count window, and a snapshot register. The counter is cut into 4-bit segments, and the carry into each segment is registered one count ahead, so no path is longer than a 4-bit increment. The highest fb that the logic must count is seen during band search, when the ring runs open loop at up to 1.1 times the top band at ff (1533.8 MHz at 1.5 V, range_high at ff in the CI run of revision 906f48f) divided by N = 5. That is 337 MHz, a period of 2.96 ns.

A count works as follows.

#. The reference side toggles its request on a rising edge, and a flip-flop on the falling edge of ref passes it on as the window signal.
#. The fb domain synchronises the window with two flip-flops. On the first fb edge after the synchronised window has changed, it copies the counter into the snapshot register and sets its done flag equal to the window.
#. The reference side synchronises done with two flip-flops. When done equals the request, the snapshot has been stable for at least two reference cycles, and it is taken into a reference flip-flop. The count is formed from that register one cycle later.
#. A count over a window is the difference of two snapshots, modulo 2^14.

The window is launched from the falling edge of ref because fb and ref rising edges coincide within a few tens of picoseconds in lock. A window launched on the rising edge would reach the fb synchroniser beside an fb edge at every corner where it happened to line up, and its capture would then fall on either side at random. Launched on the falling edge, it arrives half a reference period from every fb edge in lock, so each window counts exactly 256 and the running difference holds still. The done flag changes beside a reference edge in lock, but that only moves the moment the snapshot is read, never its value.

The snapshot bus crosses into the reference domain without a synchroniser. It is taken only after done has passed two reference flip-flops, and it goes straight into flip-flops, so the crossing holds no logic. The SDC bounds every path between the domains instead of cutting it (see Timing). Reset is released without regard to fb. Only the counter's value can be disturbed by that, and every figure taken from it is a difference.

Timeouts
--------

A done flag must return within 64 reference cycles of its request. It takes at most four fb periods to return in the fb domain and three reference cycles to cross back, so at the slowest fb that band search can see (the lowest band at ss, 217.0 MHz at 0.3 V in the ss ring curves of the model's schematic benches, over N = 8, which is 27.1 MHz) the round trip is about 18 cycles. A count still returns for any fb above about 6.6 MHz.

When a done flag does not return in time, fb is taken to have stopped, and the timeout flag is set. During band search or calibration the step ends with cal_fail set. The band search keeps the band it was counting, and the calibration keeps the trim it had. The sequence then goes on, so it always reaches the closed loop. In lock, a timeout clears lock and sets loss_of_lock, and with restart enabled it restarts the sequence. A request that has not returned blocks new ones, which then time out at once, until its done flag arrives.

Timing
------

``make flow`` runs flow/run.tcl, which takes rtl/ through the stock OpenROAD flow in $FLOW_HOME for the platform sky130hd, with flow/config.mk and flow/bowfin_ctrl.sdc, and leaves every output in build/flow. It then runs KLayout's DRC of the final GDS with the platform's deck and times the routed logic at each corner in an OpenROAD session of its own. The flow's make lvs is left out, because the platform's deck can't read a resistor of the cells' CDL. The same script is the flow bench of signoff/bowfin.toml.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Value
   * - SYNTH_HDL_FRONTEND
     - slang
   * - CORNERS
     - slow (sky130_fd_sc_hd__ss_100C_1v60) and fast (sky130_fd_sc_hd__ff_n40C_1v95), so that the flow repairs both
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
   * - SKIP_CTS_REPAIR_TIMING
     - 1. POST_CTS_TCL (flow/post_cts.tcl) reads the SDC again with propagated clocks, then repairs timing and legalises.
   * - CORE_UTILIZATION
     - 40%
   * - NUM_CORES
     - 1, so the flow takes one core beside the other benches

Each corner is timed on the final database with its parasitics extracted afresh from the kit's OpenRCX rules, the max rules at slow and the min rules at fast, and with the committed SDC read with propagated clocks. The flow's own final report uses the platform's nominal rules for both. check_setup must find no unclocked register, unconstrained endpoint or port without a delay.

The SDC has two clocks. ref is 10 ns. fb is 2.96 ns, the highest fb that band search can reach, which is 1.1 times the top band at ff (1533.8 MHz at 1.5 V, range_high of the CI run of revision 906f48f) over N = 5. Both corners use that fb, although the ring runs that fast only at ff. Every cell and net delay is derated by 5%, early and late. Inputs other than the clocks have 30% of the ref period as their largest delay and none as their least, outputs have 30% of the ref period, inputs are driven by sky130_fd_sc_hd__buf_2 and outputs load 30 fF.

No path between the clocks is cut. Each crossing keeps a bound on its datapath, set_max_delay -ignore_clock_latency, with its hold check removed.

.. list-table::
   :header-rows: 1
   :widths: 28 47 25

   * - From, to
     - Paths
     - Bound
   * - ref to fb
     - the count window into its two-flop synchroniser, the reset into the fb domain's clears
     - one fb period (2.96 ns)
   * - reset_b to fb
     - the reset from its port into the fb domain's clears
     - one fb period after the port's 3 ns budget
   * - fb to ref
     - done into its two-flop synchroniser, the snapshot bus into the flip-flops that take it
     - one fb period (2.96 ns)

The snapshot is taken only after done has crossed, at least two reference cycles after it settled, so the bound on the bus holds its skew against done far inside that margin.

The flow run of revision b2764bf (``make flow``) gave the figures below. The flow bench gave the same figures to the digit in ``signoff sim signoff/bowfin.toml flow`` at that revision, in 652 s of CPU on one core, and in the CI run of revision c2a8aff, whose logic and flow are those of b2764bf, in 643 s. In the make flow run, 640 s of CPU in all, detailed routing took 353 s and global routing 170 s, of which 157 s went to pin access.

.. list-table::
   :header-rows: 1
   :widths: 24 28 16 16 16

   * - Corner
     - Liberty, extraction rules
     - Setup slack (ns)
     - Hold slack (ns)
     - check_setup problems
   * - slow
     - ss_100C_1v60, max
     - 0.427
     - 0.152
     - 0
   * - fast
     - ff_n40C_1v95, min
     - 1.933
     - 0.127
     - 0

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Detailed routing DRC violations
     - 0
   * - Nets with antenna violations after repair
     - 0
   * - KLayout DRC items on the final GDS
     - 0
   * - Standard cells, without tap and fill cells
     - 2099
   * - Area of those cells
     - 24137 um2
   * - Die
     - 230.7 x 230.7 um (53209 um2)

The flow's own final report of the same run, with both corners in one session and the platform's nominal extraction, gave 0.467 ns of setup slack and 0.133 ns of hold slack, within 0.05 ns of the figures above, and its global and detailed routing each found no antenna violation. The worst setup path at slow runs through the calibration divider's registered subtraction (0.45 ns) and the reset's paths into the fb domain (0.43 ns). The ss_100C_1v60 Liberty is at 1.6 V, below the specification's 1.71 V, and at 100 C, below its 125 C. The kit has no sky130_fd_sc_hd Liberty at 125 C. ss_n40C_1v60 was not timed. The hold repair put a chain of buffers on reset_b, because its least input delay of zero is counted against the ref tree's latency at the fast corner. doc/layout_logic.png shows the routed block.

``make rtl`` gives a first look before the flow. It synthesises the logic with yosys onto sky130_fd_sc_hd at tt (1.8 V, 25 C), without the lpflow and probe cells, and checks setup with OpenSTA on the unplaced netlist, with ideal clocks of 10 ns on ref and 2.96 ns on fb, no wires and no sizing. At revision b2764bf it gave 1833 cells and the slacks below. The constant CAL_NUMERATOR (8500) is folded into the logic, so the count moves a little with it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Library
     - Worst setup slack, ref (ns)
     - Worst setup slack, fb (ns)
   * - tt_025C_1v80
     - 4.42
     - 1.86
   * - ss_100C_1v60
     - 1.44
     - 0.71
   * - ff_n40C_1v95
     - 4.65
     - 2.27

The failure notes "Divider's compare too slow at the slow library", "fb counter too slow on the routed logic at the slow corner" and "Count formed across the fb-to-ref crossing" give the mends that the flow needed.

Verification
------------

The self-checking testbench (tb/bowfin_ctrl_tb.sv) closes the logic's loops around a behavioural loop. The ring's frequency f(band, vc) is interpolated in vc from the curve file tests/cases/ring_curves_ss.txt, which scripts/rtl.tcl turns into an include. The divider divides by 5 + nsel. The phase detector and pump set Icp from trim as the pump does, and the filter (R = 10 kOhm, C1 = 48 pF, C2 = 0.6 pF) is solved exactly between edges. While force is high, vc is pulled to vset through 36 kOhm, as the bias ladder does. Some cases use a synthetic ring in place of the curves, with bands a factor of 1.6^(1/6) apart and a gain proportional to frequency. The testbench replaces rtl/bowfin_sync.sv by a model of the same two flip-flops, whose first stage captures a random level when its input moved within 50 ps before the clock edge. Every random choice is seeded from the name of its case.

Every case also checks the sequence rules throughout: force_b is the complement of force, vsel is never 3, enable and force are never high together, lock is only shown with enable high, and each state drives the outputs of the table above. The testbench prints a line for each case, lists every case that failed by name, and ends with the lines ``cases = N`` and ``failures = N``, where failures counts failed checks.

.. list-table::
   :header-rows: 1
   :widths: 20 62 9 9

   * - Case
     - What it shows
     - Checks
     - Failed
   * - startup
     - With restart enabled, a start-up on the ss curves waits 1000 cycles, searches, counts low then high, and locks. Band and trim agree with the curves, and loss of lock never appears, before or after the first lock.
     - 12
     - 0
   * - gain_n5_n8
     - With a gain proportional to frequency, the trims at N = 8 and N = 5 agree within one step, each the code of its own difference.
     - 10
     - 0
   * - trim_over
     - The ring's gain is set so that the count difference is the largest that computes a trim of 64 (153 at a CAL_NUMERATOR of 12200). The trim is clamped to 63 with cal_fail.
     - 5
     - 0
   * - trim_under
     - The count difference is the largest that computes a trim of -1 (841 at 12200). The trim is clamped to 0 with cal_fail.
     - 5
     - 0
   * - flat_ring
     - A ring that does not tune gives a difference of 0, trim 63 and cal_fail.
     - 3
     - 0
   * - railed_half_percent
     - After lock the ring is held 0.5% slow. Loss of lock follows within four windows, and with restart disabled lock is not declared again in 16 windows.
     - 4
     - 0
   * - railed_two_percent
     - The ring is held 2% fast from the moment the loop closes. Lock is never declared in 24 windows, and with restart enabled there is no loss of lock and no restart.
     - 3
     - 0
   * - railed_half_percent_closed
     - The ring is held 0.5% slow from the moment the loop closes. Lock is never declared in 24 windows, and with restart enabled there is no loss of lock and no restart.
     - 3
     - 0
   * - n_override
     - N is changed from 8 to 6 in lock. Loss of lock and a restart follow, the loop locks again in the right band for N = 6, the flag stays set and then clears over the bus.
     - 11
     - 0
   * - fb_stops_locked
     - fb stops in lock with restart disabled. Lock clears and loss of lock sets within a window and a timeout, and the timeout flag is set with no restart. A restart request then runs a search that ends with cal_fail and the timeout flag, and the sequence reaches the closed loop.
     - 7
     - 0
   * - fb_never_starts
     - fb never runs. The search ends with cal_fail and the timeout flag, keeps band 8, and the sequence reaches the closed loop with no lock and no loss of lock.
     - 5
     - 0
   * - slow_fb_search
     - Every band runs at 0.96 of the lowest band at ss, so fb is 26.0 MHz during the search at N = 8. No count times out, the longest round trip is 18 cycles (under half the timeout), and the difference agrees with the curve.
     - 5
     - 0
   * - aligned_edges
     - Ref and fb edges carry 20 ps of jitter and synchroniser captures are random. Lock comes within eight windows of closing, and the running difference holds still for 16 windows.
     - 4
     - 0
   * - registers
     - Reset values, the calibration constant, read-back, overrides that skip search and calibration and act in the closed loop, status, restart request and an unused address.
     - 20
     - 0

The results are those of ``make rtl`` on the ss curves written by ``make model CORNER=ss``, under Icarus 13.0 and Verilator 5.046, which agree case by case. Two copies of the logic with a deliberate change were also run through the testbench. With the window launched on the rising edge of ref, aligned_edges failed in both simulators. With a timeout of 12 cycles, slow_fb_search failed in both.

The reset test (tb/bowfin_ctrl_reset_tb.sv, Icarus only) asserts reset with fb still and checks every output bit for x or z before any clock edge, in reset, and 5 and 1000 cycles after it. It prints ``reset_unknowns = N``, which is 0.

``tclsh scripts/rtl.tcl`` builds and runs both testbenches and the reset test, and prints failures (the sum over both simulators), cases (the smaller count of the two) and reset_unknowns. It fails on a compile error, a crash or a missing or garbled line. It is the rtl bench of signoff/bowfin.toml, and tests/faults/calibration_counts_n_twice.patch, which scales the calibration's numerator by N again, must make it fail. On a patched copy it gave 6 failures, in gain_n5_n8 and n_override under both simulators.
