Pump follower rows shorted their tracks
=======================================

The first drawing of the two-stage follower failed both checks of the pump's
configuration.

DRC found 40 Magic errors (met1.2) and 14 KLayout errors (m1.2) of metal1
spacing at the steering switches. Up's p switches had been drawn as one kit
device of two 0.15 um fingers each, and the gate straps of the two fingers ran
into each other, as the comment above the switch rows warns. Each is now two
single-finger devices on islands of their own, in parallel.

LVS then merged the cascode bias nets with the folded cascode's nodes (vcasn
with bot1 and bot2, vcasp with top1 and fold2). Two small rows, the p
cascode's gate diode and the n mirror, had been placed beside wider rows at
the same height. The row procedure puts the first contact track at the same
height above every row's base, and each track runs on metal2 to the right bus,
so the tracks of the two rows overlapped. The small rows now sit above their
neighbours.
