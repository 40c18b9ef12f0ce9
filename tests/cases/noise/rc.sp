RC networks of known CDS noise for the noise measurement

* Resistor noise on a capacitor: kT/C in all, and after the CDS difference over T = 25 us,
* 2 kT/C (1 - exp(-T/RC)). The small RC has a quarter of the fast one's capacitance.
.temp 27
Vslow slow_src 0 dc 0 ac 1
Rslow slow_src slow 25Meg
Cslow slow 0 1p
Vfast fast_src 0 dc 0 ac 1
Rfast fast_src fast 100k
Cfast fast 0 1p
Vsmall small_src 0 dc 0 ac 1
Rsmall small_src small 100k
Csmall small 0 0.25p

.control
noise v(slow) vslow dec 100 1 1g 1
setplot noise1
write rc_slow.raw all
noise v(fast) vfast dec 100 1 1g 1
setplot noise3
write rc_fast.raw all
noise v(small) vsmall dec 100 1 1g 1
setplot noise5
write rc_small.raw all
.endc
.end
