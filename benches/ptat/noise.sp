* noise.sp  output current noise of ptat_ref at 100 kHz and 1 MHz
* ==========================================================================
* The output current flows through Vsense into the 1.0 V hold source, and
* Hsense turns it into a voltage at 1 V/A, so onoise reads in A/rtHz.
* vbias is unloaded, its noisiest case. The spectrum is written for the
* datasheet's plot.
* The operating point starts from the nodesets of nodeset.inc.

Vdd    vdd 0 dc {vdd} ac 1
Vsense iout hold 0
Vhold  hold 0 1.0
Hsense sense 0 Vsense 1

Xdut vdd 0 vdd iout vbias ptat_ref
.include nodeset.inc

* The configurations ask for KLU, which cannot run a noise analysis, so
* this deck sets the sparse solver back.
.options sparse

.control
alterparam tset = $temp
reset
noise v(sense) Vdd dec 10 10k 1meg
setplot noise1
wrdata noise.dat onoise_spectrum
let point = 10
if abs(frequency[point] - 100k) < 1
  let i_100k_pa = onoise_spectrum[point] * 1e12
  echo "i_100k = $&i_100k_pa"
else
  echo "noise point 10 is not at 100 kHz"
end
if abs(frequency[20] - 1meg) < 1
  let i_1meg_pa = onoise_spectrum[20] * 1e12
  echo "i_1meg = $&i_1meg_pa"
else
  echo "noise point 20 is not at 1 MHz"
end
.endc
.end
