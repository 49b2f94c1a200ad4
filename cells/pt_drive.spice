* protrack gate drive
.subckt pt_drive VIN VSS INP INN BN OUT SR

* sense pair, 2 I0
* It sees the same error as the input stage, without its mirrors, so its imbalance
* leads the gate by the gain stage's delay. Only the n type is needed, because the
* loop winds up in dropout only with VREF high in its range.
xmt CST BN VSS VSS sg13_hv_nmos w=32u l=2u ng=4 as=7.28p ad=6.08p ps=41.82u pd=33.52u $ two bias units
xms1 SX INP CST VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ gm/ID near 20 at I0
xms2 SR INN CST VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* current comparison
* xmc2 offers SX the reference side's current plus what pt_trim sinks from SR, about
* 0.36 I0 at code 0, so SX rests at VIN and nothing flows in xmd until the sense side
* carries that much more. The dead band is 15 to 28 mV of VSNS - VREF at code 0 (cold
* to hot), above the loop's lag for a VREF slew of 0.05 V/us with mismatch, and the
* sinks move it with the trim code, about one amplifier LSB a code.
xmc1 SR SR VIN VIN sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmc2 SX SR VIN VIN sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* gate pull-up, 25 times the excess
* xmg is a diode from the drive to G with the pass's length, so the pull-up fades
* as G nears VIN minus the pass's threshold and never turns the pass fully off.
xmd SX SX VIN VIN sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo DO SX VIN VIN sg13_hv_pmos w=50u l=0.5u ng=5 as=11.9p ad=8.5p ps=71.4u pd=47.8u $ 25 times xmd
xmg DO OUT OUT VIN sg13_hv_pmos w=50u l=0.5u ng=5 as=11.9p ad=8.5p ps=71.4u pd=47.8u

* resting level of DO
* While the drive rests, DO between xmo and xmg carried only femtoamperes at -40 C,
* and Newton's first steps could throw it to NaN. xmb ties it to G, so it rests there
* and carries nothing; with the drive on it adds about 1 uA to the pull-up.
xmb DO VSS OUT VIN sg13_hv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 1 uS

* estimated wire loads
xw1 SX VSS cparasitic c=5f
xw2 SR VSS cparasitic c=5f
xw3 CST VSS cparasitic c=5f
xw4 DO VSS cparasitic c=5f
.ends pt_drive
