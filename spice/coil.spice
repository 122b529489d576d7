* Tank coil
.subckt coil a b sub
* The kit has no simulation model for a spiral, so this pi model is made of ideal L, R and C.
* 1.98 nH centres the extracted core's bands on 6.4 GHz (2 nH left them 20 to 40 MHz low)
.param lcoil=1.98n rcoil={2*3.14159265*6.4e9*lcoil/10} cox=30f

* series branch, R for Q = 10 at 6.4 GHz and 27 C with TopMetal2's 3800 ppm/K
lser a mid {lcoil}
rser mid b {rcoil} tc1=3.8e-3

* oxide to substrate
cox_a a sub {cox}
cox_b b sub {cox}
.ends coil
