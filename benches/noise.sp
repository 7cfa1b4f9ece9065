* noise.sp  input-referred noise at 1 MHz, gain 1
* ---------------------------------------------------------------------------
* The logic is static in .noise, so the selects are driven at the gain-1
* code. The figure includes the 1 kOhm source resistor. The gain from vsrc
* to out is one, so each device's output noise reads as input-referred.

.include ../cells/r2r_driver.spice

.param vdd = 1.8  vcm = 0.9

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vsrc  src 0 dc {vcm} ac 1
rsrc  src inp 1k

vsel  sel_s 0 {vdd}
rsel0 sel_s sel0 50
rsel1 0 sel1 50
rsel2 0 sel2 50

xdut  vdd 0 inp out ibias sel2 sel1 sel0 vinn vinn vint vint r2r_analog
cload out 0 10p

.control
noise v(out) vsrc lin 1 1meg 1meg 1
setplot noise1
let en_nv = 1e9 * inoise_spectrum
print en_nv

* every noise source at 1 MHz, for the contributor list
print all

* density over frequency for the datasheet, after the 1 MHz figures so that
* the contributor list in run.log stays that of the single point
noise v(out) vsrc dec 10 1k 100meg
setplot noise2
let density = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat density
.endc

.end
