Ring stayed balanced after a fast supply ramp
=============================================

After a 10 ns supply ramp the ring sat at its balanced point, every phase near
0.95 V, for the whole 150 ns of the start-up bench in bands 0 and 15. The bias
had not started by then (ibias stayed at 0.34 V), and with all its fixed
current taken from ibias the ring had only the few microamperes of the native
tuning branch at vc = 0.3 V. The pfet bias line also followed vdd up through
its decoupling capacitor and the gates of the starving devices.

One of the four fixed copies of ibias is replaced by a 26 kohm bleeder from vbp
to ground, which sets about 40 uA without the bias, and the vbp decoupling
capacitor now goes to ground. After the 10 ns ramp the third full-swing cycle
comes at 31 ns in band 0 and 42 ns in band 15 at tt.
