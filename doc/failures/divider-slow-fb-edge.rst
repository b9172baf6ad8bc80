Static phase error from the slow fb edge
========================================

The closed loop at tt with the transmission-gate pump (`signoff sim signoff/bowfin.toml loop --corner tt`) settled with fb about 35 ps ahead of ref at the PFD's pins, although the charge bench's long case at the same trim and vc gave a final net charge of -0.17 fC, which is worth about 4 ps. The loop's record showed a 10-90% rise of 171 ps on fb and 40 ps on ref.

The divider drove fb straight from its NOR gate, two series pmos of 3/0.15 into 15 fF of wire and the PFD's input inverter. The PFD's input inverters switch later on a slow edge, so the fb path into the flip-flop was slower than the ref path by about 30 ps, and the loop moved fb early to make up for it. The budget of the static phase error allows 3 ps for the skew of the two paths.

A driver of two inverters (2/1 and 8/4) now follows the NOR. Into the same 15 fF and PFD input at tt, a transient of the divider alone gives fb a 10-90% rise of 48 ps and a fall of 39 ps.
