* Static trim code for sevmir_trim, each bit at CMOS levels of the macro's VDD
* Bit k of the code is floor(code / 2^k) mod 2. The bits follow VDD through its ramp, as a
* register's outputs on the same supply would.

.subckt sevmir_trimcode vdd t0 t1 t2 t3 t4 t5 code=32
e0 t0 0 vdd 0 {floor(code / 1) - 2 * floor(code / 2)}
e1 t1 0 vdd 0 {floor(code / 2) - 2 * floor(code / 4)}
e2 t2 0 vdd 0 {floor(code / 4) - 2 * floor(code / 8)}
e3 t3 0 vdd 0 {floor(code / 8) - 2 * floor(code / 16)}
e4 t4 0 vdd 0 {floor(code / 16) - 2 * floor(code / 32)}
e5 t5 0 vdd 0 {floor(code / 32) - 2 * floor(code / 64)}
.ends sevmir_trimcode
