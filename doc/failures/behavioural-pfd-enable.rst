Behavioural PFD leaked with enable low
======================================

With enable low the behavioural PFD still let each reference edge push its UP
state against the reset that enable held. The two settled near half, the pump
model sourced part of its current, and vc rose by 0.4 mV in the ten open-loop
cycles. The free-running fb frequency then read 51 ppm off where 0.4 ppm was
expected.

The edge detectors are now gated by enable as well as reset by it, and the
open-loop offset reads 0.4 ppm.
