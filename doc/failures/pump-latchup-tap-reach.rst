Pump mirror rows out of reach of their taps
===========================================

The first drawing of the pump failed Magic's latch-up rules in every row of
25 um fingers: 272 places of P-diff farther than 15 um from an N-tap (LU.3) in
the p mirror rows, and 72 of N-diff farther than 15 um from a P-tap in the
deep n-well (LU.2.1) in the n mirror row. Each error sat in a strip about
0.8 um high across the middle of the fingers.

Each row has a tap strip below the fingers and one above the gate tracks. The
gate tracks had taken the 2 um pitch of the tracks that run over the
diffusion, so the upper strip sat 5.9 um above the fingers, and the middle of
a 25 um finger was out of reach of both strips.

The gate tracks now keep a 0.7 um pitch in every row, which puts the upper tap
strip 2.4 um above the fingers.
