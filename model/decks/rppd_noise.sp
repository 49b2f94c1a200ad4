rppd thermal noise against 4kTR
.lib cornerRES.lib res_typ
.temp 27

* one resistor for its value, a copy open at one end for its noise
vdc top 0 1
xr1 top 0 0 rppd w=1u l=92u
vac in 0 dc 0 ac 1
xr2 in out 0 rppd w=1u l=92u

.control
op
let r_ohm = 1/abs(i(vdc))
let kelvin = 27 + 273.15
let expected_nv = 1e9*sqrt(4*1.380649e-23*kelvin*r_ohm)
print r_ohm expected_nv

noise v(out) vac dec 10 10 1e6
setplot previous
let low_nv = 1e9*onoise_spectrum[0]
let high_nv = 1e9*onoise_spectrum[length(onoise_spectrum)-1]
print low_nv high_nv
.endc
.end
