// arlet-duplex receive path as equations
`include "constants.vams"
`include "disciplines.vams"

// Hybrid transformer: two primary and two secondary half-windings. Every pair
// couples with the positive sense of the schematic's hybrid: ANT to TX and TX to
// BAL on the primary, RXP to CT and CT to RXN on the secondary. Coupling and Q
// hold for the full windings, as in the schematic.
// Each winding current is the potential of an internal node, and that node's
// equation is the winding's voltage. ngspice's transient stalled on windings
// written as voltage contributions.
module arlet_hybrid(ant, bal, tx, rxp, rxn, ct);
    inout ant, bal, tx, rxp, rxn, ct;
    electrical ant, bal, tx, rxp, rxn, ct;
    electrical current_ant, current_bal, current_p, current_n;
    parameter real lp = 215p from (0:inf);
    parameter real ls = 300p from (0:inf);
    parameter real k = 0.75 from (0:1);
    parameter real q = 12 from (0:inf);
    parameter real frequency = 28G from (0:inf);

    real k_cross, m_primary, m_secondary, m_cross, r_primary, r_secondary, thermal;
    real i_ant, i_bal, i_p, i_n;

    analog begin
        k_cross = k * (1 + k) / 2;
        m_primary = k * lp;
        m_secondary = k * ls;
        m_cross = k_cross * sqrt(lp * ls);
        r_primary = (1 + k) * 2 * `M_PI * frequency * lp / q;
        r_secondary = (1 + k) * 2 * `M_PI * frequency * ls / q;
        thermal = 4 * `P_K * $temperature;

        // winding currents: ANT to TX, TX to BAL, RXP to CT, CT to RXN
        i_ant = V(current_ant);
        i_bal = V(current_bal);
        i_p = V(current_p);
        i_n = V(current_n);
        I(ant, tx) <+ i_ant;
        I(tx, bal) <+ i_bal;
        I(rxp, ct) <+ i_p;
        I(ct, rxn) <+ i_n;

        I(current_ant) <+ r_primary * i_ant - V(ant, tx)
            + ddt(lp * i_ant + m_primary * i_bal + m_cross * (i_p + i_n));
        I(current_bal) <+ r_primary * i_bal - V(tx, bal)
            + ddt(lp * i_bal + m_primary * i_ant + m_cross * (i_p + i_n));
        I(current_p) <+ r_secondary * i_p - V(rxp, ct)
            + ddt(ls * i_p + m_secondary * i_n + m_cross * (i_ant + i_bal));
        I(current_n) <+ r_secondary * i_n - V(ct, rxn)
            + ddt(ls * i_n + m_secondary * i_p + m_cross * (i_ant + i_bal));

        // series noise voltage of each winding's resistance
        I(current_ant) <+ white_noise(thermal * r_primary, "winding");
        I(current_bal) <+ white_noise(thermal * r_primary, "winding");
        I(current_p) <+ white_noise(thermal * r_secondary, "winding");
        I(current_n) <+ white_noise(thermal * r_secondary, "winding");
    end
endmodule

// Balance network: the C1 bank at BAL, the series inductor and the C2 bank with
// the termination at TERM. Each bank is its all-off admittance plus, for every
// bit that is on, that bit's step in capacitance with its own Q, all fitted at
// one frequency. The losses are held as conductances, so a bank's Q scales with
// frequency around the fitting point.
module arlet_balance(bal);
    inout bal;
    electrical bal, bal_core, term, current_strip, current_series;
    (*type="instance"*) parameter integer code = 0 from [0:255];
    parameter real frequency = 28G from (0:inf);
    parameter real l_series = 190p from (0:inf);
    parameter real l_strip_bal = 8.3p from [0:inf);
    parameter real l_strip_term = 8.6p from [0:inf);
    parameter real q_inductor = 15 from (0:inf);
    parameter real r_term = 50 from (0:inf);
    parameter real c1_off = 100f from (0:inf);
    parameter real q1_off = 20 from (0:inf);
    parameter real c1_bit0 = 30f;
    parameter real c1_bit1 = 60f;
    parameter real c1_bit2 = 120f;
    parameter real c1_bit3 = 240f;
    parameter real q1_bit0 = 20;
    parameter real q1_bit1 = 20;
    parameter real q1_bit2 = 20;
    parameter real q1_bit3 = 20;
    parameter real c2_off = 100f from (0:inf);
    parameter real q2_off = 20 from (0:inf);
    parameter real c2_bit0 = 30f;
    parameter real c2_bit1 = 60f;
    parameter real c2_bit2 = 120f;
    parameter real c2_bit3 = 240f;
    parameter real q2_bit0 = 20;
    parameter real q2_bit1 = 20;
    parameter real q2_bit2 = 20;
    parameter real q2_bit3 = 20;

    real omega, thermal, c1, g1, c2, g2;
    real on0, on1, on2, on3, on4, on5, on6, on7;
    real r_series, r_strip_bal, r_strip_term;

    analog begin
        omega = 2 * `M_PI * frequency;
        thermal = 4 * `P_K * $temperature;

        // code bits, C1 on the low four and C2 on the high four
        on0 = code % 2;
        on1 = (code / 2) % 2;
        on2 = (code / 4) % 2;
        on3 = (code / 8) % 2;
        on4 = (code / 16) % 2;
        on5 = (code / 32) % 2;
        on6 = (code / 64) % 2;
        on7 = (code / 128) % 2;

        c1 = c1_off + on0 * c1_bit0 + on1 * c1_bit1 + on2 * c1_bit2 + on3 * c1_bit3;
        g1 = omega * (c1_off / q1_off + on0 * c1_bit0 / q1_bit0 + on1 * c1_bit1 / q1_bit1
                      + on2 * c1_bit2 / q1_bit2 + on3 * c1_bit3 / q1_bit3);
        c2 = c2_off + on4 * c2_bit0 + on5 * c2_bit1 + on6 * c2_bit2 + on7 * c2_bit3;
        g2 = omega * (c2_off / q2_off + on4 * c2_bit0 / q2_bit0 + on5 * c2_bit1 / q2_bit1
                      + on6 * c2_bit2 / q2_bit2 + on7 * c2_bit3 / q2_bit3);

        r_series = omega * l_series / q_inductor;
        r_strip_bal = omega * l_strip_bal / q_inductor;
        r_strip_term = omega * l_strip_term / q_inductor;

        // BAL strip, and the series inductor with the TERM strip as one branch,
        // each with its Q at the fitting frequency and its current held as the
        // potential of an internal node, as in the hybrid
        I(bal, bal_core) <+ V(current_strip);
        I(current_strip) <+ r_strip_bal * V(current_strip) - V(bal, bal_core)
            + ddt(l_strip_bal * V(current_strip));
        I(bal, term) <+ V(current_series);
        I(current_series) <+ (r_series + r_strip_term) * V(current_series) - V(bal, term)
            + ddt((l_series + l_strip_term) * V(current_series));

        // banks and termination
        I(bal_core) <+ g1 * V(bal_core) + ddt(c1 * V(bal_core));
        I(term) <+ g2 * V(term) + ddt(c2 * V(term)) + V(term) / r_term;

        I(current_strip) <+ white_noise(thermal * r_strip_bal, "strip");
        I(current_series) <+ white_noise(thermal * (r_series + r_strip_term), "series");
        I(bal_core) <+ white_noise(thermal * abs(g1), "bank");
        I(term) <+ white_noise(thermal * (abs(g2) + 1 / r_term), "bank");
    end
endmodule

// LNA and buffer: a differential transconductor with tanh compression from the
// LNA input to OUTP and OUTN, shunt input and output admittances, and one white
// noise voltage at the input. Each shunt is split into two equal halves to
// ground, which gives the fitted differential admittance and a DC path. The
// output shunt is r_out in series with l_out, whose current is the potential of
// an internal node as in the windings, in parallel with c_out.
module arlet_amplifier(rxp, rxn, outp, outn);
    inout rxp, rxn, outp, outn;
    electrical rxp, rxn, outp, outn;
    electrical current_outp, current_outn;
    parameter real r_in = 100 from (0:inf);
    parameter real c_in = 0;
    parameter real r_out = 100 from (0:inf);
    parameter real c_out = 0;
    parameter real l_out = 0 from [0:inf);
    parameter real gm = 0.05;
    parameter real v_limit = 0.2 from (0:inf);
    parameter real noise_voltage = 1n from [0:inf);

    real v_in, i_out;

    analog begin
        v_in = V(rxp, rxn);
        i_out = gm * v_limit * tanh(v_in / v_limit);

        I(rxp) <+ 2 * V(rxp) / r_in + ddt(2 * c_in * V(rxp));
        I(rxn) <+ 2 * V(rxn) / r_in + ddt(2 * c_in * V(rxn));
        I(outp) <+ V(current_outp) + ddt(2 * c_out * V(outp));
        I(outn) <+ V(current_outn) + ddt(2 * c_out * V(outn));
        I(current_outp) <+ r_out / 2 * V(current_outp) - V(outp) + ddt(l_out / 2 * V(current_outp));
        I(current_outn) <+ r_out / 2 * V(current_outn) - V(outn) + ddt(l_out / 2 * V(current_outn));

        // current out of the device into OUTP raises V(OUTP, OUTN)
        I(outn, outp) <+ i_out;
        I(outn, outp) <+ white_noise(pow(gm * noise_voltage, 2), "input");
    end
endmodule
