// ----------------------------------------------------------------------
// vco.va    behavioural model of the regulated VCO
// ----------------------------------------------------------------------
// Continuous time only: OpenVAF compiles event functions but gives wrong
// results with them, so every state is a capacitor charge. en acts as a
// smooth function of its level and as currents into those capacitors.

`include "constants.vams"
`include "disciplines.vams"

module vco_model(vdd, vss, tankp, tankn, vtune, band2, band1, band0, iset, ibias, outp, outn, en);
    inout vdd, vss, tankp, tankn, vtune, band2, band1, band0, iset, ibias, outp, outn, en;
    electrical vdd, vss, tankp, tankn, vtune, band2, band1, band0, iset, ibias, outp, outn, en;
    electrical loadp, loadn, tapr, tapf, gatep, gaten, gater, det, rep, ctrl, bias, biasota, tail;

    // ==================================================================
    // Parameters
    // ==================================================================
    // Default values are the typical corner; the model bench fits every
    // corner from its block benches.

    // tank, differential, from the tank AC bench (extracted core, buffers, detector, wiring)
    (* units = "F" *)   parameter real cfix   = 0.80e-12  from (0:inf);    // code 0, varactors at their minimum
    (* units = "F" *)   parameter real cvar   = 0.20e-12  from [0:inf);    // varactor swing, differential
    (* units = "V" *)   parameter real vvar   = 0.40      from (-2:2);     // varactor knee, tank less vtune
    (* units = "V" *)   parameter real wvar   = 0.20      from (0:2);      // varactor knee width
    (* units = "F" *)   parameter real cbit0  = 40e-15    from [0:inf);    // bank bit 0
    (* units = "F" *)   parameter real cbit1  = 80e-15    from [0:inf);    // bank bit 1
    (* units = "F" *)   parameter real cbit2  = 160e-15   from [0:inf);    // bank bit 2
    (* units = "S" *)   parameter real gfix   = 0.2e-3    from [0:inf);    // loss at code 0, away from the knee
    (* units = "S" *)   parameter real gvar   = 0.1e-3    from [0:inf);    // varactor loss at its knee
    (* units = "S" *)   parameter real gbit0  = 20e-6     from [0:inf);    // bank bit 0 loss
    (* units = "S" *)   parameter real gbit1  = 40e-6     from [0:inf);    // bank bit 1 loss
    (* units = "S" *)   parameter real gbit2  = 80e-6     from [0:inf);    // bank bit 2 loss

    // pair and tail legs, from the DC law bench (top cell, tank held)
    (* units = "" *)    parameter real npair  = 1.4       from (0:5);      // pair device slope factor
    (* units = "V" *)   parameter real vpair  = 0.3       from (-1:2);     // pair device threshold
    (* units = "A" *)   parameter real ipair  = 2e-3      from (0:inf);    // pair device specific current
    (* units = "F" *)   parameter real ctail  = 0.5e-12   from (0:inf);    // tail node to vss
    (* units = "" *)    parameter real kfix   = 40        from [0:inf);    // fixed leg over ibias, code 0
    (* units = "" *)    parameter real kbit0  = 2.5       from [0:inf);    // fixed-leg units with bank bit 0
    (* units = "" *)    parameter real kbit1  = 2.5       from [0:inf);    // fixed-leg units with bank bit 1
    (* units = "" *)    parameter real kbit2  = 7.5       from [0:inf);    // fixed-leg units with bank bit 2
    (* units = "A" *)   parameter real ireg   = 1e-3      from (0:inf);    // regulated leg specific current
    (* units = "V" *)   parameter real vreg   = 0.3       from (-1:2);     // regulated leg threshold
    (* units = "" *)    parameter real nreg   = 1.3       from (0:5);      // regulated leg slope factor
    (* units = "V" *)   parameter real vbias  = 0.6       from (0:2);      // ibias pin in the bench
    (* units = "A" *)   parameter real ibref  = 10.6e-6   from (0:inf);    // ibias diode current there, with the pin's 1 Mohm
    (* units = "A" *)   parameter real istat  = 0.2e-3    from [0:inf);    // static supply current besides the tail

    // detector, from the detector transient bench
    (* units = "S/V" *) parameter real ksw    = 7.5e-3    from (0:inf);    // setpoint switch conductance per volt of pin
    (* units = "V" *)   parameter real vsw    = 0.46      from (-2:2);     // pin voltage where the switch stops conducting
    (* units = "Ohm" *) parameter real rset   = 4.65e3    from (0:inf);    // setpoint resistor
    (* units = "Ohm" *) parameter real rbot   = 24e3      from (0:inf);    // string below the follower tap
    (* units = "F" *)   parameter real ccouple = 0.19e-12 from (0:inf);    // follower coupling
    (* units = "F" *)   parameter real cgate  = 20e-15    from (0:inf);    // follower gate load
    (* units = "Ohm" *) parameter real rgate  = 23e3      from (0:inf);    // follower gate resistor
    (* units = "Ohm" *) parameter real rgrep  = 0.9e3     from (0:inf);    // replica gate resistor
    (* units = "F" *)   parameter real crep   = 0.8e-12   from (0:inf);    // replica gate to vdd
    (* units = "" *)    parameter real kfol   = 0.8       from (0:2);      // follower source over gate
    (* units = "" *)    parameter real krep   = 0.8       from (0:2);      // replica source over gate
    (* units = "" *)    parameter real mslope = 1.3       from (0:10);     // follower exponential slope factor
    (* units = "V" *)   parameter real vfol   = 0.1       from (-2:2);     // follower threshold at 1 uA
    (* units = "V" *)   parameter real vrep   = 0.1       from (-2:2);     // replica threshold at 1 uA
    (* units = "A" *)   parameter real isdet  = 18e-6     from [0:inf);    // det sink
    (* units = "A" *)   parameter real isrep  = 72e-6     from [0:inf);    // rep sink
    (* units = "F" *)   parameter real chdet  = 0.6e-12   from (0:inf);    // det hold
    (* units = "F" *)   parameter real chrep  = 2.4e-12   from (0:inf);    // rep hold

    // tank nodes, from the ripple bench (core alone)
    (* units = "1/V" *) parameter real kripple = -0.1     from (-2:2);     // node swing over half the differential, less one, per volt of it

    // OTA and ctrl, from the OTA bench (held output, core's regulated gate on ctrl)
    (* units = "A" *)   parameter real iota   = 30e-6     from (0:inf);    // tail
    (* units = "S" *)   parameter real gmota  = 0.2e-3    from (0:inf);    // transconductance
    (* units = "Ohm" *) parameter real rota   = 1e6       from (0:inf);    // output resistance
    (* units = "V" *)   parameter real vos    = 0         from (-1:1);     // det less rep at balance
    (* units = "V" *)   parameter real vctrl  = 0.4       from (0:2);      // balance point of ctrl
    (* units = "V" *)   parameter real vcmota = 0.55      from (0:2);      // input common mode where the tail halves
    (* units = "V" *)   parameter real wcmota = 0.05      from (0:1);      // width of that fall
    (* units = "V" *)   parameter real vceil  = 0.7       from (0:2);      // output ceiling
    (* units = "V" *)   parameter real vfloor = 0.0       from (-1:1);     // output floor
    (* units = "F" *)   parameter real cdom   = 0.55e-12  from (0:inf);    // ctrl to vss, regulated leg off
    (* units = "F" *)   parameter real cdomon = 0.75e-12  from [0:inf);    // added as the leg's channel forms
    (* units = "V" *)   parameter real vdom   = 0.25      from (-1:2);     // middle of that step
    (* units = "V" *)   parameter real wdom   = 0.1       from (0:1);      // its width

    // buffers, from the buffer bench
    (* units = "" *)    parameter real abuf   = 10        from (0:inf);    // small-signal gain
    (* units = "Ohm" *) parameter real rbuf   = 1e3       from (0:inf);    // output resistance
    (* units = "A" *)   parameter real ibuf   = 0.35e-3   from [0:inf);    // supply current, one buffer

    // bias settling, from the power-up bench
    (* units = "s" *)   parameter real tbias  = 2e-9      from (0:inf);    // biasn after ibias
    (* units = "s" *)   parameter real tota   = 2e-9      from (0:inf);    // OTA bias after biasn

    // design values, not fitted
    (* units = "V" *)   parameter real vddon  = 0.7       from (0:2);      // supply at which the bias starts
    (* units = "V" *)   parameter real vlogic = 0.05      from (0:1);      // bank input transition width
    (* units = "V" *)   parameter real ven    = 0.2       from [0:1);      // en threshold below half the supply
    (* units = "V" *)   parameter real wen    = 0.01      from (0:1);      // en input transition width
    (* units = "V" *)   parameter real vrail  = 0.03      from (0:1);      // OTA output rail width
    (* units = "V" *)   parameter real vsink  = 0.05      from (0:1);      // sink turn-off below this
    (* units = "V" *)   parameter real vleg   = 0.1       from (0:1);      // tail legs leave saturation below this
    (* units = "V" *)   parameter real wsw    = 0.02      from (0:1);      // setpoint switch knee, as in the fit
    (* units = "Ohm" *) parameter real rclamp = 2e3       from (0:inf);    // ctrl to vss with en low

    // ==================================================================
    // Variables
    // ==================================================================
    real supply, running, enable, unit, unitota, vt, vtm, v, ireference;
    real bit0, bit1, bit2, cbank, ctank, gtank;
    real ifix, iregulated, itail;
    real vin, swing, iup, idown, headroom;
    real ifollowp, ifollown, ireplica, drive;
    real inputp, inputn;

    analog begin
        supply  = V(vdd, vss);
        vt      = $vt;
        vtm     = mslope * vt;

        // The en function is exactly 1 or 0 in double precision with en at
        // either rail, and 1 at the all-zero start of an operating-point
        // search, hence the threshold below half the supply. With en high the
        // fitted equations are then those of the model without en, and the
        // operating-point search starts as it did without it.
        running = 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply + ven) / wen));
        enable  = running * 0.5 * (1 + tanh((supply - vddon) / 0.05));

        // ==============================================================
        // Bias reference
        // ==============================================================
        // ibias is sunk by a diode, opened with en low; bias carries its
        // current as 1 V per ibref, lagging by the chain's settling time.
        // The block benches fitted every biased current at ibref, so unit
        // is 1 there.
        ireference = ibref * limexp((V(ibias, vss) - vbias) / (1.5 * vt));
        I(ibias, vss) <+ running * ireference;
        I(bias, vss)  <+ V(bias, vss) - enable * ireference / ibref;
        I(bias, vss)  <+ ddt(tbias * V(bias, vss));
        unit = V(bias, vss);
        I(biasota, vss) <+ V(biasota, vss) - unit + ddt(tota * V(biasota, vss));
        unitota = V(biasota, vss);

        // ==============================================================
        // Tank capacitance and loss
        // ==============================================================
        bit0  = 0.5 * (1 + tanh((V(band0, vss) - 0.5 * supply) / vlogic));
        bit1  = 0.5 * (1 + tanh((V(band1, vss) - 0.5 * supply) / vlogic));
        bit2  = 0.5 * (1 + tanh((V(band2, vss) - 0.5 * supply) / vlogic));
        cbank = cbit0 * bit0 + cbit1 * bit1 + cbit2 * bit2;
        ctank = cfix + cbank;

        v     = (V(vdd, vtune) - vvar) / wvar;
        gtank = gfix + gbit0 * bit0 + gbit1 * bit1 + gbit2 * bit2
              + gvar / pow(cosh(v), 2);

        I(tankp, tankn) <+ ddt(ctank * V(tankp, tankn)) + gtank * V(tankp, tankn);

        // varactors, one a side from tank to vtune, twice the differential swing
        // Charge of C = cvar (1 + tanh(x)), with ln cosh written so that it
        // cannot overflow.
        v = (V(tankp, vtune) - vvar) / wvar;
        I(tankp, vtune) <+ ddt(cvar * (V(tankp, vtune) + wvar * (abs(v) + ln(1 + exp(-2 * abs(v))))));
        v = (V(tankn, vtune) - vvar) / wvar;
        I(tankn, vtune) <+ ddt(cvar * (V(tankn, vtune) + wvar * (abs(v) + ln(1 + exp(-2 * abs(v))))));

        // ==============================================================
        // Tail legs and cross-coupled pair
        // ==============================================================
        // The pair shares the tail node and its capacitance, so it is the
        // tanh transconductor of its DC law and still draws its current
        // in pulses at large swing.
        ifix       = (kfix + kbit0 * bit0 + kbit1 * bit1 + kbit2 * bit2) * 10e-6 * unit;
        iregulated = ireg * pow(ln(1 + exp((V(ctrl, vss) - vreg) / (2 * nreg * vt))), 2);
        itail      = enable * (ifix + iregulated);
        I(tail, vss) <+ itail * tanh(V(tail, vss) / vleg) + ddt(ctail * V(tail, vss));

        I(tankp, tail) <+ ipair * pow(ln(1 + limexp((V(tankn, vss) - vpair - npair * V(tail, vss)) / (2 * npair * vt))), 2);
        I(tankn, tail) <+ ipair * pow(ln(1 + limexp((V(tankp, vss) - vpair - npair * V(tail, vss)) / (2 * npair * vt))), 2);

        // ==============================================================
        // Setpoint string and gate networks
        // ==============================================================
        // The switch is a PMOS with its gate at vss and its well on the pin,
        // so it conducts more as the pin rises and the replica tap moves
        // more than the pin. Its overdrive is a softplus written so that it
        // cannot overflow.
        v = (V(iset, vss) - vsw) / wsw;
        I(iset, tapr)  <+ running * ksw * wsw * (max(v, 0) + ln(1 + exp(-abs(v)))) * V(iset, tapr);
        I(tapr, tapf)  <+ V(tapr, tapf) / rset;
        I(tapf, vss)   <+ V(tapf, vss) / rbot;

        // The follower gates are driven from vdd by the differential
        // half-swing, shaped as the ripple bench found each node's swing, and
        // not by the tank nodes. The model's tank has none of the core's
        // common-mode path, so the ripple at twice the carrier on its own
        // nodes is not the circuit's.
        drive = 0.5 * V(tankp, tankn) * (1 + kripple * abs(V(tankp, tankn)));
        I(tapf, gatep)  <+ V(tapf, gatep) / rgate;
        I(vdd, gatep)   <+ ddt(ccouple * (drive + V(vdd, gatep)));
        I(gatep, vss)   <+ ddt(cgate * V(gatep, vss));
        I(tapf, gaten)  <+ V(tapf, gaten) / rgate;
        I(vdd, gaten)   <+ ddt(ccouple * (V(vdd, gaten) - drive));
        I(gaten, vss)   <+ ddt(cgate * V(gaten, vss));

        // The tank still carries the gate networks' load through copies
        // that drive no follower. Without their common-mode capacitance the
        // start from all nodes at zero stopped at its first steps.
        I(tankp, loadp) <+ ddt(ccouple * V(tankp, loadp));
        I(loadp, vss)   <+ V(loadp, vss) / rgate + ddt(cgate * V(loadp, vss));
        I(tankn, loadn) <+ ddt(ccouple * V(tankn, loadn));
        I(loadn, vss)   <+ V(loadn, vss) / rgate + ddt(cgate * V(loadn, vss));

        I(tapr, gater)  <+ V(tapr, gater) / rgrep;
        I(gater, vdd)   <+ ddt(crep * V(gater, vdd));

        // ==============================================================
        // Followers, replica, sinks and hold capacitors
        // ==============================================================
        ifollowp = 1e-6 * limexp((kfol * V(gatep, vss) - V(det, vss) - vfol) / vtm);
        ifollown = 1e-6 * limexp((kfol * V(gaten, vss) - V(det, vss) - vfol) / vtm);
        ireplica = 1e-6 * limexp((krep * V(gater, vss) - V(rep, vss) - vrep) / vtm);
        I(vdd, det) <+ enable * (ifollowp + ifollown);
        I(vdd, rep) <+ enable * ireplica;

        // The hold capacitors keep their charge with en low: sinks and
        // followers are both off.
        I(det, vss) <+ isdet * unit * running * tanh(V(det, vss) / vsink) + ddt(chdet * V(det, vss));
        I(rep, vss) <+ isrep * unit * running * tanh(V(rep, vss) / vsink) + ddt(chrep * V(rep, vss));

        // ==============================================================
        // OTA onto the dominant pole
        // ==============================================================
        // Each output device fades within vrail of its rail, and the tail
        // fades as the inputs rise towards vdd less its headroom.
        headroom = 0.5 * (1 + tanh((vcmota - 0.5 * (V(det, vss) + V(rep, vss))) / wcmota));
        vin   = gmota * (V(rep, det) + vos) / (iota * unitota + 1e-9);
        iup   = 0.5 * iota * unitota * headroom * (1 + tanh(vin)) * 0.5 * (1 + tanh((vceil - V(ctrl, vss)) / vrail));
        idown = 0.5 * iota * unitota * headroom * (1 - tanh(vin)) * 0.5 * (1 + tanh((V(ctrl, vss) - vfloor) / vrail));
        I(vss, ctrl) <+ running * (iup - idown);
        I(ctrl, vss) <+ running * (V(ctrl, vss) - vctrl) / rota * unitota;

        // power-down clamp
        I(ctrl, vss) <+ (1 - running) * V(ctrl, vss) / rclamp;

        // dominant pole: the MIM, and the regulated leg's gate, which
        // gains its channel capacitance as ctrl passes its threshold
        v = (V(ctrl, vss) - vdom) / wdom;
        I(ctrl, vss) <+ ddt(cdom * V(ctrl, vss)
                            + 0.5 * cdomon * (V(ctrl, vss) + wdom * (abs(v) + ln(1 + exp(-2 * abs(v))))));

        // ==============================================================
        // Buffers and supply current
        // ==============================================================
        // AC-coupled in the circuit, so the input is taken about vdd,
        // the tank's mean.
        swing  = max(supply, 1e-3);
        inputp = abuf * V(tankp, vdd) / swing;
        inputn = abuf * V(tankn, vdd) / swing;
        I(outp, vss) <+ (V(outp, vss) - running * 0.5 * supply * (1 + tanh(2 * inputp))) / rbuf;
        I(outn, vss) <+ (V(outn, vss) - running * 0.5 * supply * (1 + tanh(2 * inputn))) / rbuf;

        I(vdd, vss) <+ (istat + 2 * ibuf) * unit;
    end
endmodule

// ----------------------------------------------------------------------
// Quadrature divide-by-two
// ----------------------------------------------------------------------
// Each latch is one differential state, +1 V with its p output high and
// -1 V with it low, charged by its write drive while its own clock is
// above the threshold and held by regeneration in between.

module vco_divider_model(clkp, clkn, en, ip, in, qp, qn, vdd, vss);
    inout clkp, clkn, en, ip, in, qp, qn, vdd, vss;
    electrical clkp, clkn, en, ip, in, qp, qn, vdd, vss;
    electrical master, slave;

    // ==================================================================
    // Parameters
    // ==================================================================
    // Design values at typical; no bench fits them yet.

    // latches, state in volts with a 1 S unit conductance
    (* units = "s" *)   parameter real tlatch = 20e-12    from (0:inf);    // state time constant under full write drive
    (* units = "" *)    parameter real kregen = 0.5       from (0:1);      // regeneration over the write drive
    (* units = "V" *)   parameter real wstate = 0.1       from (0:1);      // width of the data and regeneration tanh
    (* units = "" *)    parameter real kreset = 4         from (0:inf);    // reset drive with en low, over the write drive
    (* units = "" *)    parameter real kleak  = 1e-3      from (0:0.1);    // reset drive with en high, its device's leakage

    // clock pins
    (* units = "" *)    parameter real kclk   = 0.5       from (0:1);      // write threshold, fraction of the supply
    (* units = "V" *)   parameter real wclk   = 0.05      from (0:1);      // write threshold width
    (* units = "F" *)   parameter real cclk   = 14.3e-15  from [0:inf);    // clock pin load, as the osc bench takes it

    // outputs
    (* units = "Ohm" *) parameter real rout   = 1e3       from (0:inf);    // pull-up and pull-down resistance
    (* units = "V" *)   parameter real wout   = 0.1       from (0:1);      // state width of the output swing

    // en input, as in vco_model
    (* units = "V" *)   parameter real ven    = 0.2       from [0:1);      // en threshold below half the supply
    (* units = "V" *)   parameter real wen    = 0.01      from (0:1);      // en input transition width

    // ==================================================================
    // Variables
    // ==================================================================
    real supply, running, writem, writes, highi, highq;

    analog begin
        supply  = V(vdd, vss);
        running = 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply + ven) / wen));

        // ==============================================================
        // Clock pins and write windows
        // ==============================================================
        I(clkp, vss) <+ ddt(cclk * V(clkp, vss));
        I(clkn, vss) <+ ddt(cclk * V(clkn, vss));
        writem = running * 0.5 * (1 + tanh((V(clkp, vss) - kclk * supply) / wclk));
        writes = running * 0.5 * (1 + tanh((V(clkn, vss) - kclk * supply) / wclk));

        // ==============================================================
        // Latch states
        // ==============================================================
        // tlatch dx/dt = write tanh(data / wstate)
        //              + kregen (tanh(x / wstate) - x) - reset (x + 1)
        // At rest x sits at +-1 V. A written latch heads for
        // +-(1 + 1/kregen) V and returns to +-1 V once its clock falls.
        // The master writes I <= not Q and the slave Q <= I; en low drives
        // both states to -1 V, so ip and qp rest low. The small reset drive
        // with en high breaks the symmetry of an operating point with both
        // states at 0 V, where an exactly balanced model would stay.
        I(master, vss) <+ ddt(tlatch * V(master, vss));
        I(master, vss) <+ -writem * tanh(-V(slave, vss) / wstate)
                          - kregen * (tanh(V(master, vss) / wstate) - V(master, vss))
                          + ((1 - running) * kreset + kleak) * (V(master, vss) + 1);

        I(slave, vss)  <+ ddt(tlatch * V(slave, vss));
        I(slave, vss)  <+ -writes * tanh(V(master, vss) / wstate)
                          - kregen * (tanh(V(slave, vss) / wstate) - V(slave, vss))
                          + ((1 - running) * kreset + kleak) * (V(slave, vss) + 1);

        // ==============================================================
        // Outputs
        // ==============================================================
        // Each output is pulled to vdd or vss through rout in proportion
        // to the state, as an inverter is, so the loads' charge is drawn
        // from the supply and nothing flows at rest.
        highi = 0.5 * (1 + tanh(V(master, vss) / wout));
        highq = 0.5 * (1 + tanh(V(slave, vss) / wout));
        I(vdd, ip) <+ highi * V(vdd, ip) / rout;
        I(ip, vss) <+ (1 - highi) * V(ip, vss) / rout;
        I(vdd, in) <+ (1 - highi) * V(vdd, in) / rout;
        I(in, vss) <+ highi * V(in, vss) / rout;
        I(vdd, qp) <+ highq * V(vdd, qp) / rout;
        I(qp, vss) <+ (1 - highq) * V(qp, vss) / rout;
        I(vdd, qn) <+ (1 - highq) * V(vdd, qn) / rout;
        I(qn, vss) <+ highq * V(qn, vss) / rout;
    end
endmodule
