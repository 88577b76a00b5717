* litvane_load alone: differential current swept up and back down past full scale
xdut vdd 0 lp ln litvane_load

vsup vdd 0 {vdd}

* summing-stage currents as bench sources, 0.37 mA per side
ilp lp 0 dc 0.37m
rlp lp 0 1meg
iln ln 0 dc 0.37m
rln ln 0 1meg

* idiff draws its value from lp and returns it into ln, so the differential current drawn from the load
* (ln less lp) is minus twice that value; the first sweep runs idiff down to make that current rise
idiff lp nprobe dc 0
vprobe nprobe ln dc 0
rdiff lp ln 1meg

.control
set numdgt=10
set wr_singlescale
set wr_vecnames
dc idiff 0.3m -0.3m -2u
let current = -2 * i(vprobe)
let vload = v(lp) - v(ln)
wrdata load_up.txt current vload
dc idiff -0.3m 0.3m 2u
let current = -2 * i(vprobe)
let vload = v(lp) - v(ln)
wrdata load_down.txt current vload
.endc
.end
