Bias current left its window at ff
==================================

With the error amplifier's reference at exactly half of vdd, the bias gave
20.0 uA at tt, 15.9 uA at ss and 25.3 uA at ff. The ff figure is outside
20 uA plus 25%, the window that the start-up test holds at every corner.

The current follows vdd / R by design. At ff the supply is 5% high, the
res_high_po body is 14% low and a further 3% low at -40 C, which gives +26%.
At ss the same terms give -20%. The whole spread of 1.59 to 1 fits in the
window only when it is centred.

The reference divider now taps 16/33 of vdd, so the current is 19.4 uA at tt,
15.4 uA at ss and 24.4 uA at ff. The sense resistor keeps the filter
resistor's unit, so the ratio of the two resistors is untouched.
