Design notes
============

Each design failure met while building protrack is kept here with its cause
and fix. Figures are from the schematic unless a note says otherwise, and
each names the bench that made it.

gm/ID tables
------------

Transit frequency read high
   PSP's ``cgg`` leaves out the overlap capacitances, so fT came out about
   14 % high for the NMOS at L 2 um. The table's gate capacitance is now
   ``cgg + cgsol + cgdol + lp_cgbov``. It agrees with the gate current of an
   AC run at 1 MHz (54.90 fF for the NMOS at gm/ID 15, L 2 um, W 10 um).

Spurious gm/ID near zero gate voltage
   The PMOS at the ff and sf corners, -40 C and L of 1 um and above, shows
   gm/ID of 58 to 7800 at VGS 0, where the current is about 1e-17 A. The
   reader interpolates only on the rising branch from strong inversion to
   the real peak, so it never lands there.

Bias and start-up (pt_bias)
---------------------------

Supply detector never switched
   The detector's I0/2 source equalled its two pull-down sinks of I0/4, so
   its output sat at mid-rail (0.57 V). The sinks are now I0/8 each.

SUN rose at VIN 0.7 V while the bias was dead
   BP lags VIN behind its load capacitance during the ramp, so the
   detector's PMOS source conducted. The start-up pull-up was also gated by
   SUN and shut itself off, so the bias started only at VIN 2.5 V. The
   pull-up gate now goes to BN, and SUN is NOR(START, inverted detector), so
   a high START always holds SUN low.

START stayed low during the ramp
   The 0.3u/100u pull-up is far too weak below threshold. A 150 fF MIM
   capacitor from VIN to START now lifts it with the ramp, and the bias
   starts at VIN 0.77 to 1.04 V over the five corners (bias testbench, 10 us
   ramp).

Minimum load (pt_load)
----------------------

Load current rose with VOUT
   A plain 24-unit mirror rose 19 % from VOUT 0.4 V to 3.2 V at tt (58.4 to
   69.6 uA), which would take 8 uA of the quiescent budget. A cascode now
   holds it within 1.2 % (58.1 to 58.8 uA). Its gate first came from a leg on
   BN, which starved at ss_hot, so the gate leg is now a long PMOS from VIN
   into an NMOS diode.
