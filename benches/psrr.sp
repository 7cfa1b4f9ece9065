* psrr.sp  supply rejection at gain 1
* ---------------------------------------------------------------------------
* The supply carries the AC source and inp sits at vcm through 1 kOhm. The
* selects are driven at the gain-1 code from vdd, as the logic drives them.
* At gain 1 the supply-to-out gain is the rejection referred to the input.

.include ../cells/r2r_driver.spice

.param vdd = 1.8  vcm = 0.9

vdd   vdd 0 dc {vdd} ac 1
ibias vdd ibias 10u
vsrc  src 0 {vcm}
rsrc  src inp 1k

rsel0 vdd sel0 50
rsel1 0 sel1 50
rsel2 0 sel2 50

xdut  vdd 0 inp out ibias sel2 sel1 sel0 vinn vinn vint vint r2r_analog
cload out 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(out)
ac dec 20 1k 100meg
let outr = real(v(out))
let outi = imag(v(out))
wrdata psrr.dat outr outi

meas ac supply_10k find vdb(out) at=10k
meas ac supply_1m find vdb(out) at=1meg
let psrr_10k_db = -supply_10k
let psrr_1m_db = -supply_1m
print psrr_10k_db psrr_1m_db
.endc

.end
