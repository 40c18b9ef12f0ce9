Two-pole loops of known margin for the loop-gain measurement

* A transconductance from the summing node to OUT closes the loop through a passive RC network:
* R1 and C1 at OUT, R2 from OUT to the summing node and C2 there. The loop gain is
*     T = gm g2 / ((1/R1 + s C1 + g2) (g2 + s C2) - g2^2), g2 = 1/R2,
* and the open-loop gain with the summing node held is gm / (1/R1 + 1/R2) at low frequency.
* A negative gm makes the feedback positive. R1 of 1 Tohm puts the first pole far below the sweep,
* and R1 and R2 of 1 Tohm put both poles there.
.subckt two_pole out params: gm=1m r1=1Meg r2=10k
G1 out 0 sum 0 {gm}
R1 out 0 {r1}
C1 out 0 1p
R2 out sum {r2}
C2 sum 0 10p
Iac_out 0 out dc 0 ac 0
Iac_sum 0 sum dc 0 ac 0
.ends

Xnegative negative two_pole gm=1m
Xdouble double two_pole gm=2m
Xpositive positive two_pole gm=-1m
Xpositive_double positive_double two_pole gm=-2m
Xslow slow two_pole gm=1m r1=1e12
Xpositive_slow positive_slow two_pole gm=-1m r1=1e12
Xintegrators integrators two_pole gm=1m r1=1e12 r2=1e12
Xintegrators_positive integrators_positive two_pole gm=-1m r1=1e12 r2=1e12
Xweak weak two_pole gm=0.5u
Xweak_positive weak_positive two_pole gm=-0.5u

.control
op
set cases = ( negative double positive positive_double slow positive_slow )
set cases = ( $cases integrators integrators_positive weak weak_positive )
foreach case $cases
  alter @i.x{$case}.iac_out[acmag] = 1
end
ac dec 5 10 1g
foreach case $cases
  alter @i.x{$case}.iac_out[acmag] = 0
  alter @i.x{$case}.iac_sum[acmag] = 1
end
ac dec 5 10 1g
set vectors = ( )
foreach case $cases
  let {$case}_oo = ac1.v({$case})
  let {$case}_so = ac1.v(x{$case}.sum)
  let {$case}_os = ac2.v({$case})
  let {$case}_ss = ac2.v(x{$case}.sum)
  set vectors = ( $vectors {$case}_oo {$case}_so {$case}_os {$case}_ss )
end
* Hold currents as the stability bench writes them for its integrator, the second of opposite sign
let negative_hold = 0 * negative_ss + 0.5u
let double_hold = 0 * double_ss - 0.5u
let positive_hold = 0 * positive_ss + 2u
set vectors = ( $vectors negative_hold double_hold positive_hold )
write loop.raw $vectors
.endc
.end
