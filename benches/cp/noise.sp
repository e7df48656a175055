* noise.sp  output current noise of cp_core at 100 kHz
* ==========================================================================
* UP is on and DN off, so the UP source feeds out, held at VDD/2, and the
* DN sink feeds the dummy node. ptat_ref drives vbias, so its noise reaches
* out through the UP source. The output current flows through Vsense into
* the hold source, and Hsense turns it into a voltage at 1 V/A, so onoise
* reads in A/rtHz. The spectrum is written for the datasheet's plot.
* The operating point with both switches off is solved first, then the one
* with UP on, started from it (follow.inc), and the noise analysis starts
* its own from that.

.param up_on = 0

Vdd    vdd 0 dc {vdd} ac 1
Von    pwr_on 0 {vdd}
Vref   iref 0 1.0
Vsense out hold 0
Vhold  hold 0 {vdd / 2}
Hsense sense 0 Vsense 1
Vup    up 0 {up_on * vdd}
Vupb   upb 0 {(1 - up_on) * vdd}
Vdn    dn 0 0
Vdnb   dnb 0 {vdd}

Xref   vdd 0 pwr_on iref vbias ptat_ref
Xdut   vdd 0 vbias up upb dn dnb out cp_core
.include nodeset.inc

* The configurations ask for KLU, which cannot run a noise analysis, so
* this deck sets the sparse solver back.
.options sparse

.control
alterparam tset = $temp
reset
op
.include follow.inc
alterparam up_on = 1
reset
op
.include follow.inc
reset
noise v(sense) Vdd dec 10 10k 1meg
* the spectrum's plot comes just before the integrated noise's
setplot previous
wrdata noise.dat onoise_spectrum
if abs(frequency[10] - 100k) < 1
  let i_100k_pa = onoise_spectrum[10] * 1e12
  echo "i_100k = $&i_100k_pa"
else
  echo "noise point 10 is not at 100 kHz"
end
.endc
.end
