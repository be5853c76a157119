* OPERATING POINT
* The DC loop through main_amp, the integrator and cor_ota has some 240 dB of gain, and the
* operating point failed at some corners without a first guess for the integrator.
.nodeset v(xdut.hold_p)=1.6 v(xdut.hold_n)=1.6 v(xdut.int_p)=1.6 v(xdut.int_n)=1.6 v(out)={input_cm}
