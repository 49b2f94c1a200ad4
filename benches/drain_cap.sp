protrack input stage drain capacitance

.include cells/pt_bias.spice
.include cells/pt_gain.spice

* supply and bias
vsup vin 0 {vdd}
xbias vin 0 bn bp sun vin 0 pt_bias

* inputs through 1 kohm from the common mode
vcm cm 0 {vdd/2}
rinp cm inp 1k
rinn cm inn 1k

* twin stage into the gain stage, for the drain voltages
xtwin vin 0 inp inn bn bp tn1 tn2 tp1 tp2 pt_cgm
xgain vin 0 bn bp sun vin tn1 tn2 tp1 tp2 out pt_gain
vout out 0 {vdd-1}

* measured stage, each drain held by a source
* The drains are held at the twin's voltages instead of loading them with the gain stage,
* because its few hundred fF per node would dilute the input stage's own mismatch.
xcgm vin 0 inp inn bn bp dn1 dn2 dp1 dp2 pt_cgm
vdn1 dn1 0 0
vdn2 dn2 0 0
vdp1 dp1 0 0
vdp2 dp2 0 0

.control
* Every analysis starts a new plot, so results are carried in variables.
set worst_n = 0
set worst_p = 0
set valid = 1

* visit the middle and both ends of the common-mode range
op
let middle = v(vin) / 2
let high = v(vin) - 0.4
set middle_text = $&middle
set points = ( $middle_text 0.4 $&high )
foreach vcm_now $points
  alter vcm dc = $vcm_now

  * copy the twin's drain voltages to the holding sources
  op
  alter vdn1 dc = $&v(tn1)
  alter vdn2 dc = $&v(tn2)
  alter vdp1 dc = $&v(tp1)
  alter vdp2 dc = $&v(tp2)

  * drive one drain at a time and read C from the current's imaginary part at 10 MHz
  foreach drain dn1 dn2 dp1 dp2
    alter vdn1 acmag = 0
    alter vdn2 acmag = 0
    alter vdp1 acmag = 0
    alter vdp2 acmag = 0
    alter v$drain acmag = 1
    ac lin 1 10meg 10meg
    let capacitance = -1e15 * imag(i(v$drain)) / (2 * pi * 10e6)
    set c_$drain = $&capacitance
  end

  * compare each pair's drains against the smaller one
  echo "vcm $vcm_now V: DN1 $c_dn1 fF, DN2 $c_dn2 fF, DP1 $c_dp1 fF, DP2 $c_dp2 fF"
  let caps = vector(4)
  let caps[0] = $c_dn1
  let caps[1] = $c_dn2
  let caps[2] = $c_dp1
  let caps[3] = $c_dp2
  if vecmin(caps) > 0
    let mismatch_n = 100 * abs(caps[0] - caps[1]) / vecmin(caps[0,1])
    let mismatch_p = 100 * abs(caps[2] - caps[3]) / vecmin(caps[2,3])
    if mismatch_n > $worst_n
      set worst_n = $&mismatch_n
    end
    if mismatch_p > $worst_p
      set worst_p = $&mismatch_p
    end
  else
    echo "drain_cap: a drain capacitance is not positive, so no mismatch is printed"
    set valid = 0
  end
  if $vcm_now = $middle_text
    set mid_dn1 = $c_dn1
    set mid_dn2 = $c_dn2
    set mid_dp1 = $c_dp1
    set mid_dp2 = $c_dp2
  end
end

echo "dn1_ff = $mid_dn1"
echo "dn2_ff = $mid_dn2"
echo "dp1_ff = $mid_dp1"
echo "dp2_ff = $mid_dp2"

* A broken measurement prints no mismatch, so its rows fail for want of a figure.
if $valid = 1
  echo "dn_mismatch_pct = $worst_n"
  echo "dp_mismatch_pct = $worst_p"
end
.endc

.end
