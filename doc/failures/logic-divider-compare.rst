Divider's compare too slow at the slow library
==============================================

The calibration's restoring divider compared the shifted remainder with the
divisor in 17 bits and, in the same cycle, used the result to select the next
remainder and the quotient bit. The compare's output came from one gate and
drove over 20 flip-flop inputs. The synthesis of ``make rtl`` (yosys onto
sky130_fd_sc_hd, then OpenSTA on the unplaced netlist with ideal clocks) found
that path 0.58 ns short of the 10 ns reference period at ss_100C_1v60, the
worst path of the reference domain.

From the clock edge to the compare's last gate the path took 6.14 ns. That
gate, a sky130_fd_sc_hd__o21ai_0, took 2.92 ns more to drive its 22 loads, as
OpenSTA's report_checks on the same netlist at ss_100C_1v60 showed. The
unplaced netlist is neither sized nor buffered, and the whole load fell on
that one gate.

The divider now registers the difference of the shifted remainder and the
divisor, with its borrow, in one cycle. In the next it selects the remainder
and shifts in the quotient bit from those flip-flops. Each quotient bit takes
two cycles and the division 32 instead of 16. The quotient and the ready pulse
are unchanged apart from that latency, and the sequencer waits on ready as
before. The same synthesis and check (``TMPDIR=/tmp tclsh scripts/rtl.tcl
synth``) then gave 1.50 ns of slack on ref and 0.63 ns on fb at ss_100C_1v60,
with 1754 cells against 1701 before. These slacks come from the unplaced
netlist with ideal clocks and no wires, not from a routed one.
