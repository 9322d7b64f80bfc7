sevmir_trim noise: current noise density of each output on its load, from a checked operating point

.include $ROOT/spice/sevmir_trim.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/trimcode.spice

.param code=32

* .noise needs an input source, so the macro's supply is given one. Only output noise is read.
* The clients keep their own supply. The trim code is on the macro's VDD, as the trim register is.
vdd vdd 0 dc {vdd} ac 1
vddl vddl 0 {vdd}
vcmn vcmn 0 {min(1.25, vdd - 0.3)}
vcasn low 0 0.2
vcasp high 0 {vdd - 0.2}
vpd pdin 0 0
rpd pdin pd 5k
xcode vdd t0 t1 t2 t3 t4 t5 sevmir_trimcode code={code}

xdut vdd 0 pd snk1 snk2 snkh src3 vcn vcp t0 t1 t2 t3 t4 t5 sevmir_trim

* The loads' tails are t1x to t3x, because t0 to t5 carry the code.
vp1 t1x snk1 0
vp2 t2x snk2 0
vph thx snkh 0
vp3 src3 t3x 0
xl1 t1x vddl vcmn sevmir_pairn w=20
xl2 t2x vddl vcmn sevmir_pairn w=40
xlh thx vddl vcmn sevmir_pairn w=10
xl3 t3x 0 sevmir_pairp w=100
xcn vcn vddl low sevmir_cascn
xcp vcp vddl high sevmir_cascp

* probe currents as voltages, 1 V per A
h1 n1x 0 vp1 1
h2 n2x 0 vp2 1
hh nhalf 0 vph 1
h3 n3x 0 vp3 1

* KLU breaks .noise, so the deck keeps the default Sparse solver.
.control
set num_threads=1
op
let i1_op = i(vp1)
let i1_ua = i1_op * 1e6
echo "op_1x_ua = $&i1_ua"

* The operating point counts only with ISNK1X above 16 uA and every output inside its
* compliance range: sinks from 0.45 V to VDD, the source from 0 to VDD - 0.45 V.
* A failed operating point falls back to a transient one, which can sit on the zero state.
let sinks_low = v(snk1) * (v(snk1) le v(snk2)) + v(snk2) * (v(snk2) lt v(snk1))
let sinks_low = sinks_low * (sinks_low le v(snkh)) + v(snkh) * (v(snkh) lt sinks_low)
let sinks_high = v(snk1) * (v(snk1) ge v(snk2)) + v(snk2) * (v(snk2) gt v(snk1))
let sinks_high = sinks_high * (sinks_high ge v(snkh)) + v(snkh) * (v(snkh) gt sinks_high)
let good = (i1_op gt 16u) & (sinks_low ge 0.45) & (sinks_high le v(vdd)) & (v(src3) ge 0) & (v(src3) le v(vdd) - 0.45)
echo "op_sink_low_v = $&sinks_low"
let src_v = v(src3)
echo "op_source_v = $&src_v"
echo "op_good = $&good"

* noise of each output
* A failed noise run makes no plot, so each run starts from op1 and is read only if the
* current plot has moved. Index 10 of 'dec 10 1k 1meg' is 10 kHz, which is checked.
if good
  foreach out 1x 3x 2x half
    setplot op1
    noise v(n{$out}) vdd dec 10 1k 1meg
    strcmp stayed $curplot op1
    if $stayed ne 0
      let rms_na = onoise_total * 1e9
      echo "noise_{$out}_rms_na = $&rms_na"
      setplot previous
      set spec{$out} = $curplot
      if abs(frequency[10] / 10k - 1) < 1e-6
        let at10k_pa = onoise_spectrum[10] * 1e12
        echo "noise_{$out}_10k_pa = $&at10k_pa"
      end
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
