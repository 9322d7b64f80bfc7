sevmir noise: current noise density of each output on its load, from a checked operating point

.include $ROOT/spice/sevmir.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/wires.spice

* .noise needs an input source, so the macro's supply is given one. Only output noise is read.
vdd vdd 0 dc {vdd} ac 1
vddl vddl 0 {vdd}
vcmn vcmn 0 {min(1.25, vdd - 0.3)}
vcasn low 0 0.2
vcasp high 0 {vdd - 0.2}
vpd pdin 0 0
rpd pdin pd 5k

xdut vdd 0 pd snk1 snk2 snkh src3 vcn vcp sevmir
xwires vdd 0 xdut.vbn xdut.vbp vcp vcn xdut.vcm pd xdut.pdb sevmir_wires

vp1 t1 snk1 0
vp2 t2 snk2 0
vph th snkh 0
vp3 src3 t3 0
xl1 t1 vddl vcmn sevmir_pairn w=20
xl2 t2 vddl vcmn sevmir_pairn w=40
xlh th vddl vcmn sevmir_pairn w=10
xl3 t3 0 sevmir_pairp w=100
xcn vcn vddl low sevmir_cascn
xcp vcp vddl high sevmir_cascp

* probe currents as voltages, 1 V per A
h1 n1 0 vp1 1
h2 n2 0 vp2 1
hh nh 0 vph 1
h3 n3 0 vp3 1

ib 0 rep 100u
xrep rep sevmir_rreplica

* KLU breaks .noise, so the deck keeps the default Sparse solver.
* A failed noise run makes no plot, so each run starts from op1 and is read only if the current
* plot has moved. Index 10 of 'dec 10 1k 1meg' is 10 kHz, which is checked.
.control
set num_threads=1
op
let icore = v(xdut.xcore.vr) / (10 * v(rep) / 100u)
let icore_ua = icore * 1e6
echo "op_core_ua = $&icore_ua"
* An operating point on the zero state would read no noise at all, so no figure is printed then.
if icore > 16u
  setplot op1
  noise v(n1) vdd dec 10 1k 1meg
  strcmp stayed $curplot op1
  if $stayed ne 0
    let rms_na = onoise_total * 1e9
    echo "noise_1x_rms_na = $&rms_na"
    setplot previous
    set spec1x = $curplot
    if abs(frequency[10] / 10k - 1) < 1e-6
      let at10k_pa = onoise_spectrum[10] * 1e12
      echo "noise_1x_10k_pa = $&at10k_pa"
    end
  end
  setplot op1
  noise v(n3) vdd dec 10 1k 1meg
  strcmp stayed $curplot op1
  if $stayed ne 0
    let rms_na = onoise_total * 1e9
    echo "noise_3x_rms_na = $&rms_na"
    setplot previous
    set spec3x = $curplot
    if abs(frequency[10] / 10k - 1) < 1e-6
      let at10k_pa = onoise_spectrum[10] * 1e12
      echo "noise_3x_10k_pa = $&at10k_pa"
    end
  end
  setplot op1
  noise v(n2) vdd dec 10 1k 1meg
  strcmp stayed $curplot op1
  if $stayed ne 0
    let rms_na = onoise_total * 1e9
    echo "noise_2x_rms_na = $&rms_na"
    setplot previous
    set spec2x = $curplot
    if abs(frequency[10] / 10k - 1) < 1e-6
      let at10k_pa = onoise_spectrum[10] * 1e12
      echo "noise_2x_10k_pa = $&at10k_pa"
    end
  end
  setplot op1
  noise v(nh) vdd dec 10 1k 1meg
  strcmp stayed $curplot op1
  if $stayed ne 0
    let rms_na = onoise_total * 1e9
    echo "noise_half_rms_na = $&rms_na"
    setplot previous
    set spechalf = $curplot
    if abs(frequency[10] / 10k - 1) < 1e-6
      let at10k_pa = onoise_spectrum[10] * 1e12
      echo "noise_half_10k_pa = $&at10k_pa"
    end
  end
* spectra in A/sqrt(Hz)
  if $?spec1x & $?spec3x & $?spec2x & $?spechalf
    setplot $spechalf
    let isnk1x = {$spec1x}.onoise_spectrum
    let isrc3x = {$spec3x}.onoise_spectrum
    let isnk2x = {$spec2x}.onoise_spectrum
    let isnkh = onoise_spectrum
    write noise.raw isnk1x isrc3x isnk2x isnkh
  end
end
.endc

.end
