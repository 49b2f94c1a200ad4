protrack start-up from a 10 us supply ramp
.include cells/pt_ea.spice
.include cells/protrack.spice

.param refpos=0.5
.param loaded=1
.param cload=0

* ramp the supply over 10 us, reference already present
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vin 1
vrefs vrefs 0 {0.4 + refpos*(vdd-0.8)}
rref vrefs vref 1k

* drive the core-domain pins as a 1.2 V CMOS output would: EN high, TRIM code 0
vdvdd dvdds 0 {dvdd}
rdvdd dvdds dvdd 10
ven ens 0 {dvdd}
ren ens en 500
rt0 trim0 0 500
rt1 trim1 0 500
rt2 trim2 0 500
rt3 trim3 0 500
rt4 trim4 0 500
rt5 trim5 0 500

* load 1 mA at the final output, or nothing
xdut vin 0 vref vout vout dvdd en trim0 trim1 trim2 trim3 trim4 trim5 protrack
rload vout 0 {loaded > 0.5 ? (0.4 + refpos*(vdd-0.8))/1m : 1e12}
cext vout 0 {cload + 1e-18}

* copy the bias current with one NMOS unit
vbias vin bias_d 0
xmbias bias_d xdut.bn 0 0 sg13_hv_nmos w=16u l=2u as=5.4p ad=5.4p ps=32.7u pd=32.7u

.control
* save only what the figures and the plots read
save v(vin) v(vref) v(vout) i(vbias)

* 4 ns steps over the whole run
* Gear damps a 7 MHz ring by 1.5 % a period at 5 ns and by 0.1 % at 2 ns. At 4 ns the
* largest rings read 108.60 and 42.15 mV against 108.69 and 43.19 mV at 2 ns (ff_cold,
* VREF = VIN - 0.4 V, no load and 100 pF), and the overshoot moves by 0.02 mV. Every
* corner settles within 0.2 mV 5 us after the ramp, so the window 15 to 20 us after it
* still shows a slow tail.
tran 5n 30u 0 4n
meas tran bias_a avg i(vbias) from=25u to=30u
meas tran vfinal avg v(vout) from=25u to=30u
meas tran vpeak max v(vout) from=0 to=30u
meas tran vstart find v(vout) at=0
meas tran vref_end avg v(vref) from=25u to=30u
let bias_ua = 1e6*bias_a
let settle_mv = 1000*(vfinal-vref_end)
let overshoot_mv = 1000*(vpeak-vfinal)
let monotonic = (vpeak-vstart) + (vpeak-vfinal)

* travel of VOUT beyond one rise to its peak and one fall to its final value
* A ring during the soft start stays below VREF, where the overshoot cannot see it,
* but every cycle adds twice its amplitude to the travel.
set tranplot = $curplot
setplot new
let time = 30u*vector(30001)/30000
setscale time
let vout = interpolate({$tranplot}.v(vout))
let travel = integ(abs(deriv(vout)))
let ring = vecmax(travel) - {$tranplot}.monotonic
set ringplot = $curplot
setplot $tranplot
let ring_mv = 1000*{$ringplot}.ring
print bias_ua settle_mv overshoot_mv ring_mv

* resample onto a 10 ns grid and write it for the plots
set tranplot = $curplot
setplot new
let time = 30u*vector(3001)/3000
setscale time
let vin = interpolate({$tranplot}.v(vin))
let vref = interpolate({$tranplot}.v(vref))
let vout = interpolate({$tranplot}.v(vout))
set wr_singlescale
set wr_vecnames
wrdata start.txt vin vref vout
.endc
.end
