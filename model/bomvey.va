// Behavioural model of the conveyor with its gain network. Most parameters come
// in three, _h, _m and _l for ranges H, M and L, blended by weights decoded from
// the pins as the core's decoder does. The parameters of the switched network
// sections (cs, gs) carry the letter of their section instead.

`include "constants.vams"
`include "disciplines.vams"

`define pick(high, middle, low) (weight_h*(high) + weight_m*(middle) + weight_l*(low))

module bomvey(vdd, vss, y, x, z, vrefy, vmid, ibias, range_h, range_m, en);
    inout vdd, vss, y, x, z, vrefy, vmid, ibias, range_h, range_m, en;
    electrical vdd, vss, y, x, z, vrefy, vmid, ibias, range_h, range_m, en;
    electrical gate, mirror, follow, slope, drive, zl, tap_m, tap_l;
    branch (zl, z) zloop, zopen;

    // y port
    parameter real vy_h = 0, vy_m = 0, vy_l = 0;
    parameter real gm_h = 400e-6 from (0:inf), gm_m = 650e-6 from (0:inf), gm_l = 900e-6 from (0:inf);
    parameter real ny_h = 0.8 from [0:0.95], ny_m = 0.8 from [0:0.95], ny_l = 0.8 from [0:0.95];
    parameter real ay_h = 300 from (0:inf), ay_m = 300 from (0:inf), ay_l = 300 from (0:inf);
    parameter real fy_h = 30e6 from (0:inf), fy_m = 30e6 from (0:inf), fy_l = 30e6 from (0:inf);
    parameter real cy_h = 1e-12 from [0:inf), cy_m = 1e-12 from [0:inf), cy_l = 1e-12 from [0:inf);

    // current transfer
    parameter real ib_h = 15e-6 from (0:inf), ib_m = 30e-6 from (0:inf), ib_l = 45e-6 from (0:inf);
    parameter real beta_h = 1, beta_m = 1, beta_l = 1;
    parameter real k2_h = 0, k2_m = 0, k2_l = 0, k3_h = 0, k3_m = 0, k3_l = 0;
    parameter real ix_h = 0, ix_m = 0, ix_l = 0;
    parameter real fm_h = 5e6 from (0:inf), fm_m = 5e6 from (0:inf), fm_l = 5e6 from (0:inf);
    parameter real km_h = 0, km_m = 0, km_l = 0;

    // x port
    parameter real rx_h = 10e6 from (0:inf), rx_m = 5e6 from (0:inf), rx_l = 3e6 from (0:inf);
    parameter real nx_h = 1, nx_m = 1, nx_l = 1;
    parameter real cx_h = 0.2e-12 from [0:inf), cx_m = 0.2e-12 from [0:inf), cx_l = 0.2e-12 from [0:inf);
    parameter real cx1_h = 0, cx1_m = 0, cx1_l = 0, cx2_h = 0, cx2_m = 0, cx2_l = 0;
    parameter real cx3_h = 0, cx3_m = 0, cx3_l = 0, cx4_h = 0, cx4_m = 0, cx4_l = 0;
    parameter real cx5_h = 0, cx5_m = 0, cx5_l = 0;
    parameter real xspan = 0.4 from (0:inf);

    // gain network
    parameter real rn_h = 80e3 from (0:inf), rn_m = 40e3 from (0:inf), rn_l = 20e3 from (0:inf);
    parameter real cn_h = 2e-12 from [0:inf), cn_m = 2e-12 from [0:inf), cn_l = 2e-12 from [0:inf);

    // switched sections; M is on in ranges M and L, L in range L alone
    parameter real cs_m = 2e-12 from [0:inf), cs_l = 4e-12 from [0:inf);
    parameter real gs_m = 2e-3 from (0:inf), gs_l = 4e-3 from (0:inf);

    // buffer
    parameter real alpha_h = 1, alpha_m = 1, alpha_l = 1;
    parameter real vz_h = 0, vz_m = 0, vz_l = 0;
    parameter real tb_h = 10e-9 from (0:inf), tb_m = 10e-9 from (0:inf), tb_l = 10e-9 from (0:inf);
    parameter real tc_h = 1e-9 from [0:inf), tc_m = 1e-9 from [0:inf), tc_l = 1e-9 from [0:inf);
    parameter real tz_h = 0 from [0:inf), tz_m = 0 from [0:inf), tz_l = 0 from [0:inf);
    parameter real rz_h = 1 from (0:inf), rz_m = 1 from (0:inf), rz_l = 1 from (0:inf);
    parameter real lz_h = 1e-6 from [0:inf), lz_m = 1e-6 from [0:inf), lz_l = 1e-6 from [0:inf);
    parameter real rq_h = 1e6 from (0:inf), rq_m = 1e6 from (0:inf), rq_l = 1e6 from (0:inf);
    parameter real roff = 1e12 from (0:inf);

    // input noise and supply
    parameter real sw_h = 25e-24 from [0:inf), sw_m = 37e-24 from [0:inf), sw_l = 50e-24 from [0:inf);
    parameter real fc_h = 1e3 from [0:inf), fc_m = 1e3 from [0:inf), fc_l = 1e3 from [0:inf);
    parameter real iq_h = 100e-6, iq_m = 125e-6, iq_l = 150e-6;
    parameter real vbias = 0.7 from (0:inf);

    real enable, on_m, on_l, weight_h, weight_m, weight_l;
    real ib, i, ny, overdrive, m1, m7, gain_x, transfer, pole, tb, k2, k3, swing;

    // logic level of a pin, switching at half the supply
    analog function real asserted;
        input level, supply;
        real level, supply;
        asserted = 0.5*(1.0 + tanh((level - 0.5*supply)/0.05));
    endfunction

    analog function real floor_soft;
        input value;
        real value;
        floor_soft = 0.5*(value + sqrt(value*value + 1e-8));
    endfunction

    // charge of the capacitance c1 v + c2 v^2 + ... + c5 v^5, which keeps its edge
    // value outside the fitted span so that the polynomial cannot run away
    analog function real swing_charge;
        input v, span, c1, c2, c3, c4, c5;
        real v, span, c1, c2, c3, c4, c5, held;
        begin
            held = min(max(v, -span), span);
            swing_charge = held*held*(c1/2 + held*(c2/3 + held*(c3/4 + held*(c4/5 + held*c5/6))))
                           + (v - held)*held*(c1 + held*(c2 + held*(c3 + held*(c4 + held*c5))));
        end
    endfunction

    analog begin
        // decoder, on_a = en, on_m = en.!range_h, on_l = en.!range_h.!range_m; while
        // powered down the weights select range H, the always-on section alone
        enable = asserted(V(en, vss), V(vdd, vss));
        on_m = enable*(1.0 - asserted(V(range_h, vss), V(vdd, vss)));
        on_l = on_m*(1.0 - asserted(V(range_m, vss), V(vdd, vss)));
        weight_h = 1.0 - on_m;
        weight_m = on_m - on_l;
        weight_l = on_l;
        ib = `pick(ib_h, ib_m, ib_l);

        // y port: M1 carries ib - i, and its gm follows that current as
        // gm1*(current/ib)^ny; the Y amplifier, of gain ay and unity-gain
        // frequency fy, drives the gate node, which holds the deviation of
        // M1's gate. Small-signal this is 1/gm1 in parallel with R_Y + sL_Y,
        // with R_Y = 1/(gm1 ay) and L_Y = 1/(gm1 2 pi fy), and with C_Y across
        // the port, where the fit puts it.
        ny = `pick(ny_h, ny_m, ny_l);
        overdrive = V(gate) - V(y, vrefy) + `pick(vy_h, vy_m, vy_l);
        m1 = floor_soft(1.0 + (1.0 - ny)*`pick(gm_h, gm_m, gm_l)*overdrive/ib);
        i = enable*ib*(1.0 - pow(m1, 1.0/(1.0 - ny)));
        I(y, vrefy) <+ i;
        I(gate) <+ ddt(V(gate)/(2*`M_PI*`pick(fy_h, fy_m, fy_l))) + V(gate)/`pick(ay_h, ay_m, ay_l)
                   + V(y, vrefy) - `pick(vy_h, vy_m, vy_l);
        I(y, vrefy) <+ ddt(`pick(cy_h, cy_m, cy_l)*V(y, vrefy));
        I(y, vss) <+ white_noise(enable*`pick(sw_h, sw_m, sw_l), "white");
        I(y, vss) <+ flicker_noise(enable*`pick(sw_h*fc_h, sw_m*fc_m, sw_l*fc_l), 1.0, "flicker");

        // mirror; the state node holds the copied current in microamps, and the
        // pole moves by scaling the static part of its equation
        k2 = `pick(k2_h, k2_m, k2_l);
        k3 = `pick(k3_h, k3_m, k3_l);
        transfer = `pick(beta_h, beta_m, beta_l)*i*(1.0 + k2*i/ib + k3*(i/ib)*(i/ib));
        pole = `pick(fm_h, fm_m, fm_l)*floor_soft(1.0 + `pick(km_h, km_m, km_l)*i/ib);
        I(mirror) <+ (1e-6*V(mirror) - transfer)*pole/`pick(fm_h, fm_m, fm_l)
                     + ddt(1e-6*V(mirror)/(2*`M_PI*`pick(fm_h, fm_m, fm_l)));

        // x port; r_X returns to vmid, where the network holds x, so that its
        // current dependence acts on the swing alone
        m7 = floor_soft(1.0 - 1e-6*V(mirror)/ib);
        gain_x = pow(m7, `pick(nx_h, nx_m, nx_l));
        I(x, vss) <+ 1e-6*V(mirror) - enable*`pick(ix_h, ix_m, ix_l);
        I(x, vmid) <+ enable*V(x, vmid)*gain_x/`pick(rx_h, rx_m, rx_l);

        // junction and channel charge at x moves with the swing; the polynomial holds
        // the change of capacitance away from vmid, so the small-signal value stays cx
        swing = V(x, vmid);
        I(x, vss) <+ ddt(`pick(cx_h, cx_m, cx_l)*V(x, vss)
                         + swing_charge(swing, xspan, `pick(cx1_h, cx1_m, cx1_l),
                                        `pick(cx2_h, cx2_m, cx2_l), `pick(cx3_h, cx3_m, cx3_l),
                                        `pick(cx4_h, cx4_m, cx4_l), `pick(cx5_h, cx5_m, cx5_l)));

        // gain network, the part at x that no section switch carries, with the load
        // of the off sections' taps
        I(x, vmid) <+ V(x, vmid)*`pick(1.0/rn_h, 1.0/rn_m, 1.0/rn_l);
        I(x, vss) <+ ddt(`pick(cn_h, cn_m, cn_l)*V(x, vss));

        // section capacitors from x to their taps, each switched at its vmid end, where
        // the switch sees a fixed potential and is a plain conductance. The clamp of an
        // off section shorts its capacitor through 1 kOhm, so the tap follows x and the
        // capacitor carries nothing.
        I(x, tap_m) <+ ddt(cs_m*V(x, tap_m));
        I(x, tap_l) <+ ddt(cs_l*V(x, tap_l));
        I(tap_m, vmid) <+ on_m*gs_m*V(tap_m, vmid);
        I(tap_l, vmid) <+ on_l*gs_l*V(tap_l, vmid);
        I(tap_m, x) <+ (1.0 - on_m)*1e-3*V(tap_m, x);
        I(tap_l, x) <+ (1.0 - on_l)*1e-3*V(tap_l, x);

        // buffer, alpha(1 + s*tz)/(1 + s*tb + s^2*tb*tc); the zero is the
        // feedforward through the Miller capacitors. Its output impedance is
        // R_Z + sL_Z, which hands over to R_Z + rq, near the open-loop output
        // resistance, as the loop gain falls.
        // The follow node holds the swing of x through the two poles and the
        // slope node tb times its rate of change, so the zero needs no ddt
        // of the input.
        tb = `pick(tb_h, tb_m, tb_l);
        I(follow) <+ ddt(tb*V(follow)) - V(slope);
        I(slope) <+ ddt(`pick(tc_h, tc_m, tc_l)*V(slope)) + V(slope) + V(follow) - V(x, vmid);
        V(drive) <+ V(vmid) + `pick(vz_h, vz_m, vz_l)
                    + `pick(alpha_h, alpha_m, alpha_l)*(V(follow) + `pick(tz_h, tz_m, tz_l)/tb*V(slope));

        // powered down, z is left on roff alone, which only keeps the node defined
        I(drive, zl) <+ V(drive, zl)*(enable/`pick(rz_h, rz_m, rz_l) + 1.0/roff);
        V(zloop) <+ ddt(`pick(lz_h, lz_m, lz_l)*I(zloop));
        I(zopen) <+ V(zopen)/`pick(rq_h, rq_m, rq_l);

        // supply and bias pin
        I(vdd, vss) <+ enable*`pick(iq_h, iq_m, iq_l);
        I(ibias, vss) <+ V(ibias, vss)*1e-6/vbias;
    end
endmodule
