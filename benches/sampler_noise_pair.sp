* wendqs sampler_noise_pair: input-referred noise density of a sampler's input pair
*
* The input pair and tail switch of the sampler, copied from its netlist
* into input_pair.sp by wendqs/sampler_noise.py, frozen at the start of an
* evaluation: clock high, both gates at mid-supply, both drains held at the
* supply through zero-volt sources.  The differential drain current, read by
* noiseless current-controlled sources, is the output; the flat part of the
* input-referred spectrum sizes the noise that the transient deck places at
* each sampler's input.  No KLU here: it breaks .noise.
Vdd VDD 0 {vdd}
Vck ck 0 {vdd}
Vcm cm 0 {vdd/2}
Vin in cm DC 0 AC 1
Vsp VDD dp 0
Vsn VDD dn 0
Hp op 0 Vsp 1k
Hn on 0 Vsn 1k

.control
op
print i(vsp) i(vsn)
noise v(op,on) vin dec 10 1e8 1e11
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata sampler_noise_pair.dat inoise_spectrum
.endc
.end
