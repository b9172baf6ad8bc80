Model's phase step ahead of the transistor loop
================================================

The model_agreement row compares the model's phase step with the transistor loop's. In the loop runs of revision aba6fc3 (tclsh scripts/loop.tcl --corner C, extracted pump and bias) it gave 24.0% at tt, 27.5% at ss and 14.2% at ff, and in the CI run of revision 89591b8 29.3%, 54.3% and 14.8%, against a limit of 20%. The transistor error answered the first resets one to two reference cycles later than the model's, overshot further and then ran together with it.

Cause
-----

The errors were lined up at each reference edge after the close, and the first ones agreed (-501.47 ps in the loop against -501.50 ps in the model at tt). The pairing of edges, the enable and the first reset are therefore the same in both. Two parts of the model were then compared with the loop's own record, vc and clk0 at 12.5 ps steps.

The ring lags vc. With the phase of clk0 integrated from the model's line through the loop's recorded vc, the ring's edges missed by 21 ps rms at tt over the first 540 ns. Passed through one first-order lag, the same line matched within 0.76 ps rms with a lag of 10.6 ns (13.7 ns at ss, 7.6 ns at ff), and the slope came out within 2% of the measured Kvco. The starving bias nodes vbp and vbn each carry 0.8 pF of decoupling and the gates of the starving devices, and they are fed by diodes, so the ring's current follows vc with a time constant of about one reference period. The model turned vc into frequency at once.

vc carries more than the filter's C2. Between resets vc relaxed towards C1's node with a time constant of about 22 ns at tt, where R C2 with the filter's C2 is 11.9 ns. The charge bench's long case measures the whole capacitance at vc at the lock point, the filter's C2 with the pump's output and the wiring, as 1.007 pF at tt, 1.098 pF at ss and 0.931 pF at ff, against C2 of 0.608, 0.688 and 0.533 pF. The model spread each reset's charge over C2 alone, so vc jumped further and the ring answered sooner.

Fix
---

The loop bench runs the clock generator alone at its band for 150 ns, with vc 20 mV below the lock point until 50 ns and 20 mV above it from 50 ps later. ``python3 -m model lag`` fits a constant, a ramp and one exponential to the phase of clk0's edges after the step, and the lag goes to ``python3 -m model step`` as ``--ring-tau-ns``, together with the long case's capacitance as ``--vc-capacitance-pf``. The step solves the lagged ring in closed form between events, as it already solved the filter. The step's slope (168.5, 118.1 and 176.8 MHz/V) agrees with the lock point's within 1.1%, and the fit leaves 0.11 to 0.16 ps rms on the edges.

.. list-table:: agreement_pct on the records of the loop runs of revision aba6fc3, model of revision 3ca78e8
   :header-rows: 1

   * - Corner
     - ring_tau_ns
     - vc_capacitance_pf
     - As run (%)
     - Lag only (%)
     - Capacitance only (%)
     - Both (%)
   * - tt
     - 9.65
     - 1.007
     - 24.05
     - 14.44
     - 16.24
     - 5.46
   * - ss
     - 12.69
     - 1.098
     - 27.48
     - 17.21
     - 19.50
     - 7.95
   * - ff
     - 6.93
     - 0.931
     - 14.17
     - 8.34
     - 9.48
     - 6.25

Each figure is ``python3 -m model step`` and ``scripts/measure.py agreement`` with the arguments that the loop bench passes, on the saved loop.txt, model.json and figures of each run. The lag comes from the lag run on the same run's header and cells. The plots below show the transistor loop, the mended model and the model as run over the first 60 cycles. They were drawn from the same records by ``python3 scripts/loop_step_png.py FOLDER PNG --model LABEL STEPS --model LABEL STEPS --cycles 60 --title TITLE``, the script behind ``make step_plot``.

.. image:: ../loop_step_tt.png

.. image:: ../loop_step_ss.png

.. image:: ../loop_step_ff.png

On the records of revision 89591b8, whose ring still had floating bank plates, the mended model gives 16.2% at tt (lag 13.31 ns) and 6.5% at ff (lag 8.13 ns). At ss the lag fit is refused, because that ring crept after the step and its fit asked for a lag of 22.6 ns, more than a fifth of the 100 ns after the step.

What is left
------------

The remaining difference is largest in the overshoot (cycle 5 at tt, 6 at ss, 9 at ff). The charge that the pump delivers per cycle, read from the loop's vc through the filter, was 64% of Icp times the phase error in the first cycle at tt and about 80% once the error was near 100 ps, in line with the charge bench's gains below the DC current. The model's pump delivers its DC current at every offset.

The model's frequency-domain figures (bandwidth, peaking, margin and tau_slow_us) still leave out both the lag and the pump's capacitance. At the same lock points the two take the margin at N = 8 from 71.1 to 54.8 degrees at tt, 69.7 to 51.8 at ss and 72.2 to 59.6 at ff, and the peaking from 0.73 to 1.08 dB, 0.64 to 1.28 dB and 0.96 to 1.20 dB.
