Bias layout left vp open between its two rows
=============================================

In the first drawing of the bias, the link that carries vp from the drains
of the beta multiplier's nfets up to the gates of its pfet mirror ended
1 um below the pfet gate contacts. Its height had been worked out for a
pfet of w = 4 um, while xmp1 and xmp2 are drawn as two units of w = 2 um
each. `signoff extract signoff/bias.toml` then found 36 nets in the layout
against 35 in the schematic, with vp split into the nfet drains and the
pfet gates.

Every link to a gate contact now takes its height from the width of the
device it lands on, and the layout matches the schematic.
