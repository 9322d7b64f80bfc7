sevmir_trim codes: power-up at code 0, then every code from 1 to 63 in one run, every output on its load

.include $ROOT/spice/sevmir_trim.spice
.include $ROOT/benches/loads.spice

* supplies, macro and clients, as in the variant's function bench
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vdd})
vcmn vcmn 0 pwl(0 0 10u {min(1.25, vdd - 0.3)})
vcasn low 0 0.2
vcasp high 0 pwl(0 0 10u {vdd - 0.2})
vpd pdin 0 0
rpd pdin pd 5k

* trim bits at CMOS levels of VDD, with 10 ns edges
* Code 0 is held to 60 us, then code c from 52 + 8c to 60 + 8c us. Bit k rises at the start of
* code 2^k and falls at the start of code 2^(k+1), so it repeats every 16 * 2^k us. The bits
* are low through the supply's ramp.
vt0 t0 0 pulse(0 {vdd} 60u 10n 10n 7.99u 16u)
vt1 t1 0 pulse(0 {vdd} 68u 10n 10n 15.99u 32u)
vt2 t2 0 pulse(0 {vdd} 84u 10n 10n 31.99u 64u)
vt3 t3 0 pulse(0 {vdd} 116u 10n 10n 63.99u 128u)
vt4 t4 0 pulse(0 {vdd} 180u 10n 10n 127.99u 256u)
vt5 t5 0 pulse(0 {vdd} 308u 10n 10n 255.99u 512u)

xdut vdd 0 pd snk1 snk2 snkh src3 vcn vcp t0 t1 t2 t3 t4 t5 sevmir_trim

* output probes and client loads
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

* Gear integration, because the trapezoidal rule rings on the supply and probe currents.
.options method=gear

* The last hold ends at 564 us. Steps are capped at 0.5 us, and the truncation-error control
* shortens them at the edges.
.tran 0.1u 564u 0 0.5u

* ISNK1X is read at the end of each hold, where the next edge starts, from samples every 0.1 us:
* code c ends at sample 600 + 80c. Its drift is its largest change over the last 1 us of a hold,
* against the value read, in percent of that value.
.control
set num_threads=1
save i(vp1)
run
linearize i(vp1)
let i1x = i(vp1) * 1e6
let drift = 0
let c = 0
while c < 64
  let k = 600 + 80 * c
  let x = i1x[k]
  let d = 100 * vecmax(abs(i1x[k - 10, k] - x)) / abs(x)
  if d > drift
    let drift = d
  end
  if c < 10
    echo "i1x_c0{$&c}_ua = $&x"
  else
    echo "i1x_c{$&c}_ua = $&x"
  end
  let c = c + 1
end
echo "drift_worst_pct = $&drift"
.endc

.end
