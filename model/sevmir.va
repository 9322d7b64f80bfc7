// sevmir behavioural model, parameters fitted by benches/model.py

`include "disciplines.vams"
`include "constants.vams"

module sevmir(VDD, VSS, PD, ISNK1X, ISNK2X, ISNKH, ISRC3X, VCN, VCP);
    inout VDD, VSS, PD, ISNK1X, ISNK2X, ISNKH, ISRC3X, VCN, VCP;
    electrical VDD, VSS, PD, ISNK1X, ISNK2X, ISNKH, ISRC3X, VCN, VCP;

    // core current: I = i0 (1 + tc1 dT + tc2 dT^2) (1 + kvdd (VDD - 1.8 V)), dT = T - 27 C
    parameter real i0 = 40e-6 from (0:inf);
    parameter real tc1 = 0;
    parameter real tc2 = 0;
    parameter real kvdd = 0;

    // each output: nk I (1 + dk) + (V - vref) / rout, times a knee that rises from 0 to 1
    // near vk with sharpness m; V is the sink's voltage or the source's drop below VDD
    parameter real vref = 0.9;
    parameter real dk1 = 0;
    parameter real vk1 = 0.2 from (0:inf);
    parameter real m1 = 3 from [1:inf);
    parameter real rout1 = 5e6 from (0:inf);
    parameter real dk2 = 0;
    parameter real vk2 = 0.2 from (0:inf);
    parameter real m2 = 3 from [1:inf);
    parameter real rout2 = 2.5e6 from (0:inf);
    parameter real dkh = 0;
    parameter real vkh = 0.2 from (0:inf);
    parameter real mh = 3 from [1:inf);
    parameter real routh = 10e6 from (0:inf);
    parameter real dk3 = 0;
    parameter real vk3 = 0.2 from (0:inf);
    parameter real m3 = 3 from [1:inf);
    parameter real rout3 = 2e6 from (0:inf);

    // cascode gates: VCN = vcn0 + vcnt dT + vcnv (VDD - 1.8 V) above VSS, VCP likewise below VDD
    parameter real vcn0 = 0.9;
    parameter real vcnt = 0;
    parameter real vcnv = 0;
    parameter real vcp0 = 1.2;
    parameter real vcpt = 0;
    parameter real vcpv = 0;
    parameter real rgate = 10e3 from (0:inf);

    // supply current less the outputs, as a multiple of the core current
    parameter real kq = 4 from [0:inf);
    // power-down: PD acts over about vpdw around VDD / 2, leaving a conductance gleak at each port
    parameter real vpdw = 0.05 from (0:inf);
    parameter real gleak = 1e-12 from [0:inf);

    real dt, vdd, icore, on, vs;

    // soft minimum of x and 1: x at small x, 1 at large x
    analog function real knee;
        input v, vk, m;
        real v, vk, m, x;
        begin
            x = v / vk;
            knee = x / pow(1 + pow(abs(x), m), 1 / m);
        end
    endfunction

    analog begin
        dt = $temperature - `P_CELSIUS0 - 27;
        vdd = V(VDD, VSS);
        icore = i0 * (1 + tc1 * dt + tc2 * dt * dt) * (1 + kvdd * (vdd - 1.8));
        // OpenVAF has no transition or cross, so PD acts through a smooth step
        on = 1 / (1 + exp((V(PD, VSS) - 0.5 * vdd) / vpdw));

        I(ISNK1X, VSS) <+ on * knee(V(ISNK1X, VSS), vk1, m1)
                          * (1.0 * icore * (1 + dk1) + (V(ISNK1X, VSS) - vref) / rout1)
                          + gleak * V(ISNK1X, VSS);
        I(ISNK2X, VSS) <+ on * knee(V(ISNK2X, VSS), vk2, m2)
                          * (2.0 * icore * (1 + dk2) + (V(ISNK2X, VSS) - vref) / rout2)
                          + gleak * V(ISNK2X, VSS);
        I(ISNKH, VSS) <+ on * knee(V(ISNKH, VSS), vkh, mh)
                         * (0.5 * icore * (1 + dkh) + (V(ISNKH, VSS) - vref) / routh)
                         + gleak * V(ISNKH, VSS);
        vs = V(VDD, ISRC3X);
        I(VDD, ISRC3X) <+ on * knee(vs, vk3, m3) * (3.0 * icore * (1 + dk3) + (vs - vref) / rout3)
                          + gleak * vs;

        I(VCN, VSS) <+ (V(VCN, VSS) - on * (vcn0 + vcnt * dt + vcnv * (vdd - 1.8))) / rgate;
        I(VDD, VCP) <+ (V(VDD, VCP) - on * (vcp0 + vcpt * dt + vcpv * (vdd - 1.8))) / rgate;

        I(VDD, VSS) <+ on * kq * icore + gleak * vdd;
        I(PD, VSS) <+ gleak * V(PD, VSS);
    end
endmodule
