Loop figures lost to a small negative charge
============================================

In a loop run at ff the pump's long case gave a final net charge of
-1.47635e-05 fC, and the loop measure (python3 -m measure loop) stopped
with "argument --charge-fc: expected one argument". argparse reads a negative number as a value only
when it looks like -1 or -0.5, so a value in e notation was taken for an
option. The loop driver now joins its numeric options by = (--charge-fc=,
--icp-ua=, --lag-ps= and --offset-ppm=), and a test parses such a value.
