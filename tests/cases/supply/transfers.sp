Transfers of known size for the supply measurement

* Held charge of 21.6 fC per volt with a pole at 1 MHz, the same with its sign swapped, and one whose pole
* at 300 Hz leaves no flat low band.
vdd avdd 0 dc 3.3 ac 1
eknown known_in 0 avdd 0 21.6
rknown known_in known 1k
cknown known 0 159.155p
eswapped swapped_in 0 avdd 0 -21.6
rswapped swapped_in swapped 1k
cswapped swapped 0 159.155p
epole pole_in 0 avdd 0 21.6
rpole pole_in pole 1Meg
cpole pole 0 530.516p

.control
ac dec 20 10 10meg
let held = v(known)
write known.raw held
let held = v(swapped)
write swapped.raw held
let held = v(pole)
write pole.raw held
.endc
.end
