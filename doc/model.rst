Phase-domain model
==================

The model is a phase-domain description of bowfin-pll, written in NumPy and SciPy (model/), whose every parameter comes from short transistor benches run at the same corner (scripts/model.tcl). It gives the closed-loop bandwidth and peaking at every N after the modelled band search and gain calibration, the slowest closed-loop time constant, the lock time, the reference spur and an estimate of the integrated jitter at 800 MHz. It also simulates the closed loop on the transistor loop's own start, so that the loop bench can compare the two.

The model bench of signoff/bowfin.toml is ``tclsh scripts/loop.tcl --stage model``, which runs in two parts. The gain part finds the lock point of every N from its own short ring runs, measures the ring's lag, the capacitance at vc and the pump's gain near lock at each of them, and prints the bandwidth, peaking, phase margin, slowest time constant and lock time of the loop as built (``python3 -m model gain``). The noise part then prints the jitter estimate and the spur at the gain part's lock point of N = 8 (``python3 -m model noise``). ``--stage gain`` runs the gain part alone, and ``--stage noise`` runs the noise part alone from a lock point of N = 8 that it finds itself. No part reads another bench's results. The model stage runs its noise part only at the corners where the locked jitter row is judged (ss), read from the limits by ``spice::row_corners``, because signoff runs the bench at every corner of the gain rows. Each N's terms are a chain of runs of its own, and the chains run side by side (``spice::beside`` in scripts/spice.tcl, which starts a chain's next ngspice run as soon as its last one ends). The noise part's runs need only the lock point of N = 8, so they are four more chains beside the terms (the ring's sensitivity and then its device noise, the pump's noise, the pfd's reset pulse and the long case), and the noise part's Python runs once all are done. In a CI run of revision bcf88e3, which was stopped later (the Verification document, section Verification time), the bench at ss took 5047.8 s of CPU and 1225.3 s on its longest chain, with about 20 runs sharing 8 cores, and its 109 figures other than CPU equal those of the bench of revision ede26d0 run outside signoff. ``make noise CORNER=C`` gives the jitter estimate at any other corner.

``make model CORNER=ss`` runs the model stage in build/model/ss/model/ and then ``--stage curves``, which runs every band's tuning curve and writes build/model/ss/ring_curves.txt, and copies that file to tests/cases/ring_curves_ss.txt for the logic's testbench. The model itself reads no tuning curve, and signoff never runs the curves.

Loop
----

The loop is a type-II charge-pump loop whose ring follows vc through a first-order lag. With the filter's resistor R in series with C1, and C2 from vc to ground,

.. math::

   Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2)(1 + s R C_s)}, \qquad C_s = \frac{C_1 C_2}{C_1 + C_2}

   G(s) = \frac{I_{cp}}{2\pi} \, Z(s) \, \frac{2\pi K_{vco}}{s (1 + s \tau)} \, \frac{1}{N} = \frac{I_{cp} K_{vco} Z(s)}{N s (1 + s \tau)}

   H(s) = \frac{G(s)}{1 + G(s)}

with Kvco in Hz/V. The loop gain constant is K = Icp R Kvco / (2 pi N). The bandwidth is the -3 dB frequency of the jitter transfer H above its peak, and the peaking is the largest value of abs(H) in dB. The closed-loop poles are the roots of N (C1 + C2) s^2 (1 + s R Cs)(1 + s tau) + Icp Kvco (1 + s R C1), and tau_slow_us is the inverse of the smallest magnitude of their real parts at N = 8.

The loop as built takes three measured terms into these equations at every N. Icp becomes the pump's gain near lock g, the charge per second of phase offset over 20 ps either side of the offset where the net charge per cycle is zero, read on the filter, so that it carries the steered nodes' share of each pulse as the loop does. C2 becomes the whole capacitance at vc, the filter's C2 with the pump's output, the ring's tuning gates and the wiring. tau is the ring's lag. The loop of Icp, the filter's C2 and tau = 0 is printed beside it with the prefix nominal\_, and the rows read the loop as built. The terms are measured at each lock point, because the lock points of N = 5 to 8 lie in other bands and at other vc, where the ring lags and the pump's charge bends differently.

At each N from 5 to 8 the model runs the logic's band search and calibration on short ring runs, and then judges the loop at the local slope of the chosen band at its lock point, where f(vc) = N x 100 MHz.

* Band search: vc at 0.5 vdd, successive approximation over the four band bits for the fb count over 256 reference cycles nearest to 256 (a trial code is kept while its count is at least 256, because frequency falls as the code rises), then the slower neighbour is taken when its count is nearer.
* Calibration: fb is counted over 2048 reference cycles at 0.35 vdd and 0.65 vdd, the difference is count_high - count_low, and trim = (CAL_NUMERATOR + difference / 2) / difference - 16 in integer arithmetic, clamped to 0 to 63 with cal_fail set when it was outside (a difference of zero or less gives 63 and cal_fail). CAL_NUMERATOR is read from rtl/bowfin_ctrl_pkg.sv by regular expression, and the fit fails when that file or its one line is missing.
* Counts are floor(cycles x f / (N x 100 MHz)), with f from a run at exactly that vc.
* Icp is the mean of UP and DN, each run alone at the calibrated trim and the lock-point vc.

Inputs
------

Every input is measured at the corner by a bench of its own. The short ring runs come first, and the other benches run at the bands, lock-point vc and trims found from them, the noise part's at N = 8.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Input
     - Bench
     - Result
   * - Ring frequency
     - ``find_lock_points`` of scripts/loop.tcl: bowfin_clockgen with its loads, its bias and a diode for the pump's reference at a forced vc, one operating point and a short transient a run at 12.5 ps steps, four rising edges of clk0 timed from 2 ns after a current kick (eight from 20 ns in the chord's runs). Runs at half supply in the bands that the search asks for, at 0.35 and 0.65 vdd in each chosen band, on vc by secant until within 0.1% of N x 100 MHz, and 20 mV either side of the lock point
     - the band, counts, trim, lock-point vc and local slope at each N, and every run in lock/points.txt
   * - Pump current
     - benches/model_pump.sp, bowfin_pump with bowfin_bias, UP alone and DN alone, an operating point at each N's calibrated trim and lock-point vc
     - Icp at each N as the mean of UP and DN
   * - Filter
     - benches/model_filter.sp, bowfin_filter at the lock-point vc of N = 8 with force off, ac from 1 kHz to 10 GHz
     - R, C1 and C2 fitted to the admittance at vc, refused when off by more than 5% anywhere
   * - Reset pulse
     - benches/model_pfd.sp, bowfin_pfd driving bowfin_pump at the calibrated trim with the wire loads of the pll level, ref and fb aligned through 50 ohm with 50 ps edges
     - mean width of UP and DN in the third cycle
   * - Final net charge
     - charge::long_case of scripts/charge.tcl at the lock-point vc and calibrated trim
     - final_fc, signed, positive for net UP charge
   * - Ring sensitivity
     - benches/model_isf.sp, 20 charge kicks of 2 fC into ph0 in one transient at 200 steps a cycle, 5 periods and a twentieth apart, from 40 ns after the start
     - timing shift of clk0 per unit charge against the phase of ph0's cycle
   * - Ring device noise
     - benches/model_ring_noise.sp, .noise with every ring node held at 16 points of the cycle through 1 ohm senses that add no noise, and vbp and vbn held
     - current noise into ph0 at each point, split into white and flicker
   * - Ring bias noise
     - the same circuit with vbp and vbn free, .noise at vbp and at vbn referred to vc
     - the larger of the two densities
   * - Pump noise
     - the pump bench with UP and DN both on at the lock point, vc held through a 10 ohm sense that adds no noise
     - output current noise of both paths
   * - Filter resistor
     - analytic, 4kTR at the corner's temperature with the fitted R
     -
   * - Ring's lag
     - ``ring_lag`` of scripts/loop.tcl at each lock point's band: the clock generator with vc 20 mV below the lock point for 25 ns and 20 mV above it for 75 ns after, ``python3 -m model lag`` on clk0's edges
     - ring_tau_nN_ns
   * - Capacitance at vc
     - a copy of bowfin_pll made at run time with vc as a port, at each lock point's band, trim and N with enable and force low, vc held through 1 Gohm and driven by an ac current, ac from 100 kHz to 1 GHz; ``python3 -m model admittance`` takes away the filter's R-C1 branch with the fitted R and C1 and reads the rest at 10 MHz
     - cvc_nN_pf, and the same at 1 MHz, 100 MHz and 1 GHz in the log
   * - Gain near lock
     - the charge bench's circuit on the filter (``charge::gain_near_lock``) at each lock point's trim and vc: four cycles at zero offset, then -80 to +80 ps in 20 ps steps for three cycles each, then zero; ``python3 -m measure charge-gain`` reads the last cycle of each offset, the zero-charge offset between them and the slope over 20 ps either side of it, all piecewise linear
     - gain_nN_ua and zero_offset_nN_ps

Every .noise run uses ngspice's sparse solver, because KLU breaks .noise.

Phase noise and jitter
----------------------

Every phase-noise and jitter figure of the model is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. The reference is taken as an ideal clock with real edges, and the output says so.

The ring's timing sensitivity h(x) (s/C) is measured at each kick's phase x. The edges of clk0 between one kick, plus two periods of settling, and the next are fitted to a line with one period on either side of a kick, and the shift of the intercept over the kick's charge is h. With a current-noise density S(x, f) = W(x) + F(x) / f into a node, the one-sided density of the ring's timing rate is

.. math::

   S_{\dot\tau}(f) = 8 \left[ \overline{h^2 W} + \frac{\left(\overline{h \sqrt{F}}\right)^2}{f} \right]

where the bar is the mean over the cycle and the factor 8 counts the ring nodes, which are taken as alike. The ring's open-loop phase noise is L(f) = (2 pi f0)^2 S(f) / (2 (2 pi f)^2) at f0 = 800 MHz. The bias noise referred to vc gives L(f) = Kvco^2 S_vc / (2 f^2).

In the closed loop at N = 8 the sources are shaped as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Source
     - Output phase noise L(f)
     - Basis
   * - Ring and ring bias
     - open-loop L(f) times abs(1 - H)^2
     - simulated
   * - Pump
     - d S_i (2 pi / Icp)^2 N^2 abs(H)^2 / 2, with d the reset pulse over the reference period
     - simulated
   * - Filter resistor
     - Kvco^2 4kTR abs(C1 / (C1 + C2 + s R C1 C2))^2 abs(1 - H)^2 / (2 f^2)
     - analytic
   * - Divider
     - floor of 100 fs rms on every fb edge, times N^2 abs(H)^2
     - stated estimate
   * - Buffers
     - floor of 50 fs rms on every output edge
     - stated estimate

The divider and buffer floors are not simulated. They are the kT/C noise of the node that sets each edge over its slew, rounded up several times. The jitter is sqrt(2 integral L(f) df) / (2 pi f0) from 10 kHz to 50 MHz. phase_noise.txt in the model's folder holds each source and the total in dBc/Hz against frequency, for a plot.

Spur
----

The pump's final net charge Q per cycle is taken to land on vc as an impulse each reference period, so the 100 MHz ripple is V1 = 2 Q fref abs(Z(j 2 pi fref)) and the spur is 20 log10(Kvco V1 / (2 fref)). The charge that the loop's static phase offset returns in the same cycle is left out, so the figure is an upper estimate. Ripple on ibias is not measured by the model.

Closed-loop step and lock time
------------------------------

``python3 -m model step`` simulates the loop event by event: a tristate PFD, a pump that delivers +Icp, -Icp or nothing, the filter solved exactly for a constant current, and the ring's phase integrated with the local slope between events. The ring's frequency follows vc through a first-order lag (``--ring-tau-ns``), which stands for the starving bias nodes vbp and vbn, each with 0.8 pF of decoupling and the gates of the starving devices. Both the lag and the filter are solved in closed form between events. The capacitance at vc is the whole node's (``--vc-capacitance-pf``), the filter's C2 with the pump's output and the wiring, rather than C2 alone. The pump's final net charge is added to that node at every reset of the PFD as a charge offset at the PFD. Events are at most an eighth of a reference period apart, so a large step with cycle slips is handled. The loop closes on an fb edge with the reference 0.5 ns late, and the ring starts at the loop's measured free-running offset with the slope that the loop bench measured at its lock point. The output is the phase error, fb minus ref, at each reference edge, in ps.

lock_time_us starts from the released preset: vc at 0.5 vdd in the band that the search picked, the ring on that band's runs, and the reference 0.5 ns late. The band's runs are the lock point and those nearest to it that lie at least 10 mV from every run already taken, so the secant's last runs give way to the slope's two, and the curve carries on at its end slopes. The lock time is the time of the last reference edge at which the phase error is more than 10 ps from its final value, worst over N = 5 to 8. The pump's net charge per cycle is left out, because it only shifts the final value that the error is measured against, and the output says so. Band search and calibration time are not included.

Lock points
-----------

``find_lock_points`` of scripts/loop.tcl follows the logic with short runs of the clock generator at a forced vc, for every N of a list. ``python3 -m model band`` runs the band search of each N on the runs made so far and names the band that it needs next at half supply, until it can name the band, and the bands that the open searches ask for in one round run in one deck, each once. Two runs at 0.35 vdd and 0.65 vdd of each chosen band give the counts of ``python3 -m model calibrate``, which prints the trim by the integer arithmetic above. A secant on vc then finds N x 100 MHz within 0.1%, with the runs of every N that is not yet there in one deck an iteration, and two runs 20 mV either side give the local slope. A secant step past 0.3 or 1.5 V is run at that end of the range, and the band is refused only when the next step leaves the range again from there. Each run is sized for the slowest frequency it can have: at half supply 300 MHz, or 0.95 of the nearest slower band already run, because frequency falls as the code rises (a band below that is out of order and fails the bench), 0.8 of the band's frequency at half supply at the chord's low end (no band falls by more than 12% from half supply to 0.3 V in the tuning curves of any corner) and 0.95 of it at its high end, which runs faster than half supply, 0.8 of N x 100 MHz for the secant, and 0.95 of it for the slope's runs, which a slope of even 1 GHz/V moves by 20 MHz at most. A run sized for a lower frequency only runs longer: two runs of ``ring_points`` at ss, band 0 at 1.1115 V, sized for 640 and 760 MHz, both read 809.59532378 MHz. A run slower than that reads as stopped and fails the bench.

The loop and charge benches find N = 8 alone, with runs that settle for 20 ns and time eight cycles, one whole count of the divider. The model's survey, secant and slope runs settle for 2 ns and time four cycles, and take about a quarter of the CPU. From its operating point the ring runs within 0.07% of its settled frequency 2 ns after the kick at half supply (ss band 0, ff band 8), which moves a lock point by 5 mV at most, and the slope from two runs 40 mV apart keeps little of it. The two ends of the chord settle unlike, though: at ff band 7 read 0.13% fast at 0.65 vdd and 0.01% at 0.35 vdd after 2 ns, which raised the count difference at N = 8 from 261 to 264 and the trim by a code. The chord's runs therefore settle for 20 ns and time eight cycles in every stage, so the model's trims are those of the loop bench's runs, while its vc_n8 can differ from the loop bench's by a few mV.

The model at the loop's lock point
----------------------------------

The loop bench needs the model only at N = 8 and at its own lock point, so it runs none of the model's ring runs or noise benches, and it measures its own terms of the loop as built. ``model::at_lock`` runs the filter bench of the table above and the pump bench as a dc sweep of vc from 0.3 to 1.5 V at the two of trims 0, 8, 16, 24, 32, 48 and 63 on either side of the loop's trim, since Icp is interpolated in (16 + trim) and vc between those two alone, and ``python3 -m model loop`` prints icp_ua, tau_slow_us, bw_mhz, peaking_db and margin_deg of the loop at that band, trim, vc and slope, and writes the model.json that ``python3 -m model step`` reads. The step refuses a band or trim other than the one fitted.

Three more figures of the lock point go to the model there and to the step, each measured by the loop bench. ``ring_lag`` of scripts/loop.tcl runs the clock generator at the loop's band for 150 ns, with vc 20 mV below the lock point until 50 ns and 20 mV above it from 50 ps later, and ``python3 -m model lag`` fits a constant, a ramp and one exponential to the phase of clk0's rising edges after the step. It prints ring_tau_ns, the frequencies before, at and after the step, and the rms misfit of the edges. The fit is refused when the lag reaches the ends of its search range or when the 100 ns after the step hold fewer than five of it. The lag run runs whether the loop runs whole or takes the split, and the split's settling run gives its behavioural ring the same lag (the cards blag and clag of benches/loop_behavioural.sp, left out when the lag is zero). The capacitance at vc is the cvc that the charge bench's long case measures at the lock point at 1 GHz, printed as vc_capacitance_pf, and the gain near lock is the long case's mean gain at 20 ps either way of zero offset, printed as gain_near_lock_ua. ``python3 -m model loop`` then gives tau_slow_us, and so the run length, on the loop as built, and ``python3 -m model step`` takes the same three values from model.json. The step's pump delivers its DC current times each pulse's width, and within 20 ps of zero the gain near lock instead, continuous at the ends.

The two benches read the capacitance at vc at different frequencies. The model bench's ac admittance is read at 10 MHz, near the loop's crossover and third pole, where it sets the loop's gain and phase. The same admittance at tt reads 0.81 pF at 1 MHz and 10 MHz but 0.99 pF at 100 MHz and 1.00 pF at 1 GHz (the gain-stage runs of section Figures), so the long case's probe at 1 GHz is about 0.2 pF higher. The step keeps the long case's figure, with which its agreement was measured (failure note "Model's phase step ahead of the transistor loop").

.. list-table:: Ring lag and capacitance at vc at the loop's lock point (revision aba6fc3, extracted pump and bias)
   :header-rows: 1

   * - Corner
     - Band
     - vc (V)
     - ring_tau_ns
     - Step slope (MHz/V)
     - Misfit (ps)
     - vc_capacitance_pf
     - Filter C2 (pF)
   * - tt
     - 2
     - 0.830
     - 9.65
     - 168.5
     - 0.13
     - 1.007
     - 0.608
   * - ss
     - 0
     - 1.033
     - 12.69
     - 118.1
     - 0.16
     - 1.098
     - 0.688
   * - ff
     - 7
     - 1.029
     - 6.93
     - 176.8
     - 0.11
     - 0.931
     - 0.533

The lag runs are ``ring_lag`` on the headers and cells of the loop runs of revision aba6fc3, and the capacitance is the charge bench's long case of the same runs.

The counts come from runs at exactly 0.35 vdd and 0.65 vdd rather than from the curves interpolated on their 0.1 V grid, so the trim can differ from the model bench's trim_n8 by a code.

Outputs
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - bw_min_mhz, bw_max_mhz
     - least and greatest -3 dB bandwidth of the jitter transfer of the loop as built over N = 5 to 8, after the modelled calibration
   * - peaking_db, margin_min_deg
     - greatest peaking of the jitter transfer and least phase margin of the loop as built over N = 5 to 8
   * - bandwidth_low_margin_mhz, bandwidth_high_margin_mhz, peaking_margin_db
     - distance of each row's figure from its limit in signoff/bowfin.limits.toml, negative when missed
   * - ring_tau_nN_ns, cvc_nN_pf, gain_nN_ua, zero_offset_nN_ps, gain_ratio_nN
     - the measured terms at each N, and the gain near lock over Icp
   * - nominal_bw_nN_mhz, nominal_peaking_nN_db, nominal_margin_nN_deg
     - the same loop with Icp, the filter's C2 and no lag
   * - bw_error_nN_pct, bw_spread_pct, budget_trim_step_pct, budget_local_kvco_pct, budget_pump_gain_pct
     - the bandwidth error budget's terms against the spread: each N's bandwidth against 4.24 MHz and its largest magnitude, the largest half trim step, the largest distance of the local slope from the calibration's chord, and the largest distance of the gain near lock from Icp, over N
   * - jitter_ps
     - integrated jitter estimate, 10 kHz to 50 MHz at 800 MHz (N = 8), with jitter_ring_ps, jitter_ring_bias_ps, jitter_pump_ps, jitter_resistor_ps, jitter_divider_ps and jitter_buffers_ps by source
   * - lock_time_us
     - settling from the released preset, worst over N, with lock_time_nN_us at each N
   * - spur_dbc
     - reference spur estimate from the final net charge
   * - tau_slow_us
     - slowest closed-loop time constant at N = 8
   * - trim_nN, band_nN
     - calibrated trim and band at each N, with cal_fail_nN, difference_nN, vc_nN, kvco_nN_mhz_per_v, icp_nN_ua, bw_nN_mhz, peaking_nN_db and margin_nN_deg (the noise stage prints the band, trim, cal_fail, difference, vc and slope of N = 8 alone)
   * - reset_pulse_ps, charge_final_fc, pump_noise_duty
     - the PFD's reset pulse, the long case's final net charge and the share of the reference period that weights the pump's noise
   * - gain_cpu_seconds, noise_cpu_seconds, terms_cpu_seconds
     - CPU time of each part's simulations and Python, the noise stage's own lock point and terms included in its part, beside bench_cpu_seconds for the whole command, and of every N's terms' runs within the gain part
   * - bench_path_cpu_seconds
     - bench_cpu_seconds less the CPU of the runs that went on beside a longer chain, which the CPU table of CI takes as the run's length

Limitations
-----------

The model's survey, secant and slope runs are timed 2 ns after the operating point, while the ring's starving bias is still settling, and read up to 0.07% fast at half supply (section Lock points). The local slope comes from two runs of the same length, so the error largely cancels there, and the loop measures its own free-running offset for the step.

The gain near lock is read from one sweep whose offsets hold for three cycles each. The charge per cycle settles within about 0.13 fC by the third cycle within 20 ps of zero, where the reading is made, but at -60 and -40 ps it still moved by up to 0.5 fC a cycle at tt, so a zero-charge offset beyond about -20 ps reads its lower side from a point that has not settled. The capacitance at vc is read at 10 MHz and the admittance of the pump and ring is taken at the operating point with enable low, so a capacitance that changes over the cycle is left out. Each N's terms are used at that N alone.

The bias noise is referred to vc at one point of the cycle, and the larger of the vbp and vbn figures stands for both.

The bench prints gain_cpu_seconds and noise_cpu_seconds for its two parts, bench_cpu_seconds for the whole command and bench_path_cpu_seconds for its longest chain. Its CPU is given in section Split of the bench.

Split of the bench
------------------

Before the split the bench ran every band's tuning curve (16 bands at 13 values of vc) and the pump at seven trims, and read the lock points from the curves interpolated on their 0.1 V grid. The table holds the figures and CPU of the bench before and after the split at ff, on the extracted pump and bias, one run at a time on the same machine (``tclsh scripts/loop.tcl --stage model --corner ff`` at revisions 7ed1064 and 3ef363b).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 7ed1064
     - 3ef363b
   * - band at N = 5, 6, 7, 8
     - 15, 12, 9, 7
     - 15, 12, 9, 7
   * - count difference at N = 5, 6, 7, 8
     - 290, 271, 267, 261
     - 287, 270, 267, 261
   * - trim at N = 5, 6, 7, 8
     - 13, 15, 16, 17
     - 14, 15, 16, 17
   * - vc_n8, kvco_n8_mhz_per_v
     - 1.032, 177.9
     - 1.023, 179.3
   * - bw_n5_mhz, peaking_n5_db
     - 4.137, 0.907
     - 4.333, 0.878
   * - bw_min_mhz, bw_max_mhz, peaking_db
     - 3.801, 4.137, 0.965
     - 3.818, 4.333, 0.962
   * - tau_slow_us, lock_time_us
     - 0.289, 1.65
     - 0.290, 1.65
   * - charge_final_fc, spur_dbc (estimate)
     - 0.577, -70.4
     - 0.456, -72.4
   * - jitter_ps, jitter_ring_bias_ps, jitter_ring_ps (estimate)
     - 10.47, 10.39, 1.09
     - 10.51, 10.44, 1.12
   * - CPU (s): gain part, noise part, bench
     - 1810 for the bench
     - 510, 508, 1018

The counts now come from runs at exactly 0.35 vdd and 0.65 vdd. The curve of band 15, interpolated linearly across its bend between 0.6 and 0.7 V, read 0.09% slow at 0.35 vdd, so the count difference at N = 5 was 290 against 287 from the run. The trim changes between differences 288 and 289, so trim_n5 rose by a code, Icp at N = 5 by 3.4% and bw_n5_mhz, which is bw_max_mhz, by 4.7%. lock_time_n7_us fell from 1.34 to 1.30 us with the band's runs in place of its interpolated curve, while the pump's charge, now left out, moves no lock time of this run by a reference cycle at 0.46 or 0.58 fC. The long case and the sensitivity run moved with the lock point of N = 8, 8 mV lower: the final net charge by 21%, which takes the spur estimate 2 dB lower, and the ring's rms sensitivity by 8%. In the run after, the short ring runs took 491 s of wall time with the search's Python (the chord's eight settled runs 213 s of it), the pump at the four lock points and the filter 4 s, the sensitivity run 140 s and the long case 190 s. The tuning curves took 1177 s in the run before and the pump's seven trims 110 s. Runs of the noise part at the same lock point took 478 to 609 s of CPU with other simulations on the machine.

Calibration constant
--------------------

CAL_NUMERATOR in rtl/bowfin_ctrl_pkg.sv is 12200. The architecture asks for the constant to centre the loop as built on 4.24 MHz at tt and N = 8 (section Loop dynamics), but the pump's gain near lock ranges from 0.98 to 1.71 times Icp over the corners and N, against the budget's 10%, and a constant that puts tt at N = 8 on 4.24 MHz puts tt at N = 5 past 6 MHz. The constant therefore centres the spread of the loop as built over every corner and N inside the window of 3 to 6 MHz, and the figure at tt and N = 8 is printed against 4.24 MHz as bw_error_n8_pct. It was chosen from the gain-stage runs with the constant at 11360 (failure note "Bandwidth and peaking missed on the loop as built"), scaling each lock point's Icp and gain near lock with the trim that another constant gives, and then every corner was run again with 12200.

Circuit fault
-------------

tests/faults/ring_reference_diode_short.patch draws the ring's ibias reference diode xibias at 0.5 um, the length of the starving devices, instead of the 1 um of its two copies. For the same ibias the diode then sits at a lower gate voltage, so the copies carry less than twice ibias and the ring runs slower. On a patched copy of a revision that did not land, whose circuits are those of revision ede26d0, ``tclsh scripts/loop.tcl --stage noise --corner ss`` locks N = 8 in band 0 at vc = 1.19 V, against 1.02 V on the clean design, and gives jitter_ps = 12.57 with jitter_ring_bias_ps = 12.36, against 10.63 and 10.45 ps, so the fault fails the jitter row. That row is judged at ss alone, so signoff reruns the model bench once for the fault, where a fault in a gain row reruns it at every corner.

Figures
-------

Every figure below is from the model bench in the CI run of revision c808c42 (``tclsh scripts/loop.tcl --stage model`` under signoff, the gain part at every corner and the noise part at ss), on the merged extractions of the pump and bias and the schematics of the other blocks with junction areas and estimated wire loads, with CAL_NUMERATOR = 12200. Jitter and spur are estimates. No trim is clamped and cal_fail is clear at every N and corner. The ring's bias noise, taken as the larger of its vbp and vbn figures, is most of the jitter.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - bw_min_mhz
     - 3.21
     - 3.78
     - 3.40
   * - bw_max_mhz
     - 5.65
     - 4.91
     - 5.43
   * - peaking_db
     - 1.00
     - 0.81
     - 1.18
   * - margin_min_deg
     - 63.6
     - 59.7
     - 66.5
   * - bandwidth_low_margin_mhz, bandwidth_high_margin_mhz, peaking_margin_db
     - 0.21, 0.35, 0.50
     - 0.78, 1.09, 0.69
     - 0.40, 0.57, 0.32
   * - bw_spread_pct, budget_pump_gain_pct, budget_local_kvco_pct, budget_trim_step_pct
     - 33.2, 63.6, 11.0, 0.96
     - 15.8, 34.8, 5.2, 0.76
     - 28.0, 71.3, 10.3, 1.16
   * - jitter_ps (estimate)
     - 
     - 10.63
     - 
   * - jitter_ring_bias_ps, jitter_ring_ps, jitter_pump_ps, jitter_resistor_ps (estimate)
     - 
     - 10.45, 1.86, 0.39, 0.33
     - 
   * - spur_dbc (estimate)
     - 
     - -78.0
     - 
   * - lock_time_us
     - 2.32
     - 3.12
     - 1.63
   * - tau_slow_us
     - 0.404
     - 0.574
     - 0.305
   * - r_kohm, c1_pf, c2_pf
     - 10.00, 48.1, 0.606
     - 11.95, 54.0, 0.686
     - 8.36, 42.5, 0.531
   * - terms_cpu_seconds, bench_cpu_seconds
     - 655, 1112
     - 598, 1437
     - 655, 1215
   * - N = 5: band, trim, lag (ns), C at vc (pF), gain over Icp, zero-charge offset (ps)
     - 8, 37, 9.35, 0.810, 1.64, -4.0
     - 4, 51, 12.72, 1.169, 1.15, -14.1
     - 15, 27, 7.27, 0.721, 1.01, 27.2
   * - N = 5: bw_mhz, peaking_db, margin_deg as built; the same nominal
     - 5.65, 0.72, 63.6; 2.66, 0.90, 76.6
     - 3.78, 0.81, 62.7; 2.52, 0.74, 77.2
     - 3.40, 1.18, 68.1; 2.92, 1.07, 75.5
   * - N = 6: band, trim, lag (ns), C at vc (pF), gain over Icp, zero-charge offset (ps)
     - 5, 36, 9.89, 0.803, 0.98, 13.3
     - 2, 50, 13.43, 1.037, 1.33, 14.4
     - 12, 29, 6.96, 0.728, 1.65, -5.8
   * - N = 6: bw_mhz, peaking_db, margin_deg as built; the same nominal
     - 3.23, 1.00, 67.5; 2.76, 0.88, 76.8
     - 4.91, 0.71, 59.7; 2.75, 0.70, 77.2
     - 5.17, 0.90, 66.9; 2.64, 1.17, 74.7
   * - N = 7: band, trim, lag (ns), C at vc (pF), gain over Icp, zero-charge offset (ps)
     - 4, 41, 9.05, 0.809, 1.18, -11.6
     - 1, 54, 12.99, 1.154, 1.35, -0.6
     - 9, 30, 6.98, 0.726, 1.51, 0.2
   * - N = 7: bw_mhz, peaking_db, margin_deg as built; the same nominal
     - 3.21, 0.99, 68.1; 2.33, 1.01, 76.0
     - 4.65, 0.74, 59.9; 2.56, 0.73, 77.2
     - 4.84, 0.94, 67.2; 2.72, 1.14, 74.9
   * - N = 8: band, trim, lag (ns), C at vc (pF), gain over Icp, zero-charge offset (ps)
     - 2, 39, 9.82, 0.802, 1.08, 15.0
     - 0, 57, 13.06, 1.167, 1.22, -8.8
     - 7, 31, 6.98, 0.729, 1.71, -8.4
   * - N = 8: bw_mhz, peaking_db, margin_deg as built; the same nominal
     - 3.61, 0.94, 67.1; 2.76, 0.87, 76.8
     - 3.99, 0.79, 61.8; 2.47, 0.76, 77.1
     - 5.43, 0.88, 66.5; 2.65, 1.17, 74.7
