*-----------------------------------------------------------------------
* photodiode.spice  bench model of the pixel photodiode
*-----------------------------------------------------------------------

* Fit to Voc = 350 mV at 1 nA and 27 C, falling 2 mV/C.
* With n = 1 and xti = 0, Voc(T) = Voc0 T/T0 - eg (T/T0 - 1), which is
* linear in T, so eg = Voc0 - T0 dVoc/dT = 0.350 + 300.15 * 0.002 = 0.950 eV
* and is = 1 nA * exp(-Voc0/Vt0) = 1 nA * exp(-0.350/0.025865) = 1.328 fA.
* The junction is taken as about 20 um x 20 um of n-well on p-substrate,
* roughly 30 fF at zero bias.

.subckt photodiode k a params: iph=1n
iph   k a  dc {iph}
dpd   a k  photodiode_junction
.model photodiode_junction d
+ is   = 1.328e-15   n    = 1.0    eg   = 0.950    xti  = 0
+ tnom = 27
+ cjo  = 30e-15      vj   = 0.65   m    = 0.40
.ends photodiode
