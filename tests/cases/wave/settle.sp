PGA and S/H waveforms of known settling and droop for the settling measurement

* The PGA output falls from 1.865 V to 0.92 V from cycle 111 with a 0.2 us time constant in copy
* A and 0.05 us in copy B, so copy A's error 2 us after the amplify edge is exp(-10) of the step.
* The S/H copies settle from cycle 119 with a 0.1 us time constant and droop by 1 and 3 uV/us.
.param tc = 250n
vvdd_pga avdd_pga 0 3.3
rpga avdd_pga 0 36.6667k
vvdd_sh avdd_sh 0 3.3
rsh avdd_sh 0 27.5k
vrefa vrefa 0 2.0
bpga_a pga_a 0 V = time > 111*tc ? 0.92 + 0.945 * exp(-(time - 111*tc) / 0.2u) : 1.865
bpga_b pga_b 0 V = time > 111*tc ? 0.92 + 0.945 * exp(-(time - 111*tc) / 0.05u) : 1.865
vpga_c pga_c 0 2.0003
bsh_a sh_a 0 V = time > 119*tc ? 0.92 - 0.05 * exp(-(time - 119*tc) / 0.1u) - 1 * (time - 119*tc) : 0.87
bsh_c sh_c 0 V = time > 119*tc ? 2.0 - 0.01 * exp(-(time - 119*tc) / 0.1u) - 3 * (time - 119*tc) : 1.99

.control
tran 2n 41u 0 2n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt v(pga_a) v(pga_b) v(pga_c) v(sh_a) v(sh_c) v(vrefa) i(vvdd_pga) i(vvdd_sh)
.endc
.end
