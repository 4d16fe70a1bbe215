// tinyrailwatch: behavioural model of the brown-out and power-on reset monitor
//
// Ports as the top, ip/tinyrailwatch.sp: VDD VSS NRST NMR NPFW. Continuous expressions only: no
// cross, timer, transition, idtmod, absdelay or other event function (OpenVAF compiles them and
// gets them wrong). Every state is a node whose voltage is the state, relaxed by ddt.
//
// Equations, with rail = V(VDD, VSS), dT = T - tref and step(x) = 1/2 (1 + tanh(x)):
//   vbg    = (vbg0 + vbg1 dT + vbg2 dT^2 + vbg3 dT^3 + vbg4 dT^4 + vbg_rail (rail - rail_ref)) on(rail)
//   string : from VDD down s_above to tap, s_lead to tapw, s_middle, s_foot (shorted while good is
//            low, hys = NOT good) and s_footw (shorted while warn is low, hysw = NOT warn):
//            below  = s_middle + s_foot good + s_footw warn
//            ratio  = (s_lead + below) / (s_above + s_lead + below)      the reset tap
//            ratiow = below / (s_above + s_lead + below)                 the warning tap
//   tap    : tau_tap d(tap)/dt = ratio rail - tap                          the string's lag
//   tapw   : tau_tapw d(tapw)/dt = ratiow rail - tapw
//   good   : tau_comp d(good)/dt = step((tap - vbg - vos(T)) / vwidth) - good
//   warn   : tau_comp d(warn)/dt = step((tapw - vbg - vos(T)) / vwidth) - warn   the same cell
//   bgok   = step((rail - bgok_rail) / bgok_width)
//   NMR    : I(VDD, NMR) = (i_keep + i_strong (1 - bgok)) tanh(V(VDD, NMR) / v_knee)
//                                                    the keeper, and the strong pull-up until bgok
//   filt   : tau_mr d(filt)/dt = V(NMR) - filt                             the RC glitch filter
//   mr_ok  : tau_schmitt d(mr_ok)/dt = step((filt - vmr) / mr_width) - mr_ok,
//            vmr = rail (k_mr_low + (k_mr_high - k_mr_low) (1 - mr_ok))  the smooth Schmitt
//   run    = good bgok mr_ok
//   cap    : c_timer d(cap)/dt = run (rail - cap) / r_timer - (1 - run) cap / r_dump
//   done   : tau_schmitt d(done)/dt = step((cap - vth) / k_width) - done,
//            vth = rail (k_low + (k_high - k_low) (1 - done))
//   drive  : tau_gate d(drive)/dt = step((run done - 1/2) / w_logic) - drive
//   drivew : tau_gate d(drivew)/dt = step((warn bgok - 1/2) / w_logic) - drivew
//                                                    the gates' gain and delay
//   NRST   : drive / r_out to VDD and (1 - drive) / r_out to VSS           push-pull into the load
//   NPFW   : drivew / r_out to VDD and (1 - drivew) / r_out to VSS         the same driver
//   I(VDD, VSS) = i_q + i_sw 4 good (1 - good) + i_sww 4 warn (1 - warn)
//                                                    rest current, crowbar of the gates on good
//                                                    and on warn while each turns
// The states good, warn, mr_ok, done, drive and drivew enter every other equation held to [0, 1],
// which they never leave in a solution, only in a Newton iterate.
//
// model/model_bench.py fits the parameters at a corner from block simulations, with
// model/model_fit.py; the defaults below are typical values (tt, 27 C). Not fitted: tref and
// rail_ref (where the polynomial is taken), bg_width, bgok_width, r_dump, k_width, tau_schmitt,
// w_logic, tau_gate, v_knee and mr_width, each far from what the thresholds read.

`include "constants.vams"
`include "disciplines.vams"

`define clip(x) min(max(x, 0.0), 1.0)

module tinyrailwatch(VDD, VSS, NRST, NMR, NPFW);
    inout VDD, VSS, NRST, NMR, NPFW;
    electrical VDD, VSS, NRST, NMR, NPFW;
    electrical tap, tapw, good, warn, filt, mr_ok, cap, done, drive, drivew;

    // bandgap: polynomial in temperature at the rail rail_ref, with a linear rail term
    parameter real tref = 27.0 from [-273:inf);
    parameter real vbg0 = 1.0442 from (0.5:1.5);
    parameter real vbg1 = 0.0 from (-1e-3:1e-3);
    parameter real vbg2 = 0.0 from (-1e-4:1e-4);
    parameter real vbg3 = 0.0 from (-1e-5:1e-5);
    parameter real vbg4 = 0.0 from (-1e-7:1e-7);
    parameter real vbg_rail = 0.0 from (-0.1:0.1);
    parameter real rail_ref = 2.75 from (1.0:5.0);
    parameter real bg_on = 1.66 from (0.5:3.0);
    parameter real bg_width = 0.02 from (0:0.5);

    // divider: the string's five segments as shares of the whole (216, 7, 119, 6 and 1 units of
    // 349), solved from the four ratios of the divider's deck, each in the switch state that the
    // rail passes its threshold in; and each tap's time constant
    parameter real s_above = 0.618911175 from (0:1);
    parameter real s_lead = 0.020057307 from (0:1);
    parameter real s_middle = 0.340974212 from (0:1);
    parameter real s_foot = 0.017191977 from (0:1);
    parameter real s_footw = 0.002865330 from (0:1);
    parameter real tau_tap = 0.1e-6 from [0:1e-3);
    parameter real tau_tapw = 0.1e-6 from [0:1e-3);

    // comparators (one cell, two instances): offset polynomial in temperature, tanh width (VDD / 2
    // over the DC gain), and the time constant of the output. The offset is the trip on the ramp
    // bench's 1 V/ms fall, tap-referred, from the comparator's own bench at -40, 27 and 125 C:
    // mostly its delay at a small overdrive. The model takes it in both directions, so its rising
    // thresholds are not held to the transistors'.
    parameter real vos0 = -1.2e-3 from (-0.05:0.05);
    parameter real vos1 = 0.0 from (-1e-3:1e-3);
    parameter real vos2 = 0.0 from (-1e-4:1e-4);
    parameter real vwidth = 0.1e-3 from (0:0.05);
    parameter real tau_comp = 0.4e-6 from (0:1e-3);

    // bandgap check: the rail at which bgok rises
    parameter real bgok_rail = 2.25 from (0.5:3.6);
    parameter real bgok_width = 0.01 from (0:0.5);

    // manual reset input: the keeper's current into a held-low NMR, the strong pull-up's while
    // bgok is low, the knee of both in V(VDD, NMR); the filter's time constant (with the Schmitt's
    // and the buffer's delay) and the Schmitt's thresholds as shares of the rail
    parameter real i_keep = 0.46e-6 from [0:1e-3);
    parameter real i_strong = 30e-6 from [0:1e-2);
    parameter real v_knee = 0.1 from (0:1);
    parameter real tau_mr = 150e-9 from (0:1e-4);
    parameter real k_mr_high = 0.59 from (0:1);
    parameter real k_mr_low = 0.41 from (0:1);
    parameter real mr_width = 0.03 from (0:1);

    // release timer: a current (rail - cap) / r_timer into c_timer while run is high, a dump
    // through r_dump while it is low, and a Schmitt at k_high and k_low of the rail
    parameter real c_timer = 5e-12 from (0:1e-9);
    parameter real r_timer = 3.8e6 from (0:1e9);
    parameter real r_dump = 1e3 from (0:1e6);
    parameter real k_high = 0.65 from (0:1);
    parameter real k_low = 0.35 from (0:1);
    parameter real k_width = 0.03 from (0:1);
    parameter real tau_schmitt = 20e-9 from (0:1e-5);

    // reset logic and outputs: the gates' width and delay, the drivers' resistance (NRST and NPFW
    // have the same sizes), the rail current at rest and the peak crowbar currents of the gates
    // that good and warn drive, while each turns. w_logic and tau_gate are not fitted: the gates'
    // gain is 1e5 and more, and 1 / (2 w_logic) = 500 still turns an output within 0.2% of its
    // input's swing (a wider gate, 0.02, slowed nRST's and nPFW's edges to tens of ns, past what
    // r_out could set); their delay is under a nanosecond, and the rail moves by 0.1 uV in
    // tau_gate on the ramp bench's 1 V/ms fall.
    parameter real w_logic = 1e-3 from (0:0.5);
    parameter real tau_gate = 0.1e-9 from (0:1e-6);
    parameter real r_out = 1.5e3 from (0:1e6);
    parameter real i_sw = 0.0 from [0:0.1);
    parameter real i_sww = 0.0 from [0:0.1);
    parameter real i_q = 15e-6 from [0:1e-3);

    // states carry a small conductance so that their equations sit at the scale of currents
    // in the circuit
    real gs;
    real rail, dt, on, vbg, vos, below, whole, ratio, ratiow, good_on, warn_on, bgok;
    real vmr, mr_on, run, vth, done_on, drive_on, drivew_on;
    real g, w, ok, dn, dr, drw;

    analog begin
        gs = 1e-6;
        rail = V(VDD, VSS);
        dt = $temperature - `P_CELSIUS0 - tref;

        // the states where they act on the others: each held to [0, 1], so that a Newton iterate
        // far outside cannot drive an unbounded current or the string's sum through zero
        g = `clip(V(good, VSS));
        w = `clip(V(warn, VSS));
        ok = `clip(V(mr_ok, VSS));
        dn = `clip(V(done, VSS));
        dr = `clip(V(drive, VSS));
        drw = `clip(V(drivew, VSS));

        // bandgap reference
        on = 0.5*(1 + tanh((rail - bg_on)/bg_width));
        vbg = (vbg0 + dt*(vbg1 + dt*(vbg2 + dt*(vbg3 + dt*vbg4))) + vbg_rail*(rail - rail_ref))*on;

        // the string, its two feet shorted by the hysteresis switches as good and warn fall
        below = s_middle + s_foot*g + s_footw*w;
        whole = s_above + s_lead + below;
        ratio = (s_lead + below)/whole;
        ratiow = below/whole;
        I(tap, VSS) <+ gs*(V(tap, VSS) - ratio*rail) + ddt(gs*tau_tap*V(tap, VSS));
        I(tapw, VSS) <+ gs*(V(tapw, VSS) - ratiow*rail) + ddt(gs*tau_tapw*V(tapw, VSS));

        // comparators on the same vbg: good = 1 while tap is above it, warn = 1 while tapw is
        vos = vos0 + dt*(vos1 + dt*vos2);
        good_on = 0.5*(1 + tanh((V(tap, VSS) - vbg - vos)/vwidth));
        I(good, VSS) <+ gs*(V(good, VSS) - good_on) + ddt(gs*tau_comp*V(good, VSS));
        warn_on = 0.5*(1 + tanh((V(tapw, VSS) - vbg - vos)/vwidth));
        I(warn, VSS) <+ gs*(V(warn, VSS) - warn_on) + ddt(gs*tau_comp*V(warn, VSS));

        // bandgap check
        bgok = 0.5*(1 + tanh((rail - bgok_rail)/bgok_width));

        // manual reset input: pull-ups, glitch filter and Schmitt
        I(VDD, NMR) <+ (i_keep + i_strong*(1 - bgok))*tanh(V(VDD, NMR)/v_knee);
        I(filt, VSS) <+ gs*(V(filt, VSS) - V(NMR, VSS)) + ddt(gs*tau_mr*V(filt, VSS));
        vmr = rail*(k_mr_low + (k_mr_high - k_mr_low)*(1 - ok));
        mr_on = 0.5*(1 + tanh((V(filt, VSS) - vmr)/mr_width));
        I(mr_ok, VSS) <+ gs*(V(mr_ok, VSS) - mr_on) + ddt(gs*tau_schmitt*V(mr_ok, VSS));

        // run = good AND bgok AND mr_ok
        run = g*bgok*ok;

        // release timer
        I(cap, VSS) <+ ddt(c_timer*V(cap, VSS)) - run*(rail - V(cap, VSS))/r_timer
                       + (1 - run)*V(cap, VSS)/r_dump;
        vth = rail*(k_low + (k_high - k_low)*(1 - dn));
        done_on = 0.5*(1 + tanh((V(cap, VSS) - vth)/k_width));
        I(done, VSS) <+ gs*(V(done, VSS) - done_on) + ddt(gs*tau_schmitt*V(done, VSS));

        // nRST = run AND done, through the gates into a push-pull driver of resistance r_out
        drive_on = 0.5*(1 + tanh((run*dn - 0.5)/w_logic));
        I(drive, VSS) <+ gs*(V(drive, VSS) - drive_on) + ddt(gs*tau_gate*V(drive, VSS));
        I(VDD, NRST) <+ dr*V(VDD, NRST)/r_out;
        I(NRST, VSS) <+ (1 - dr)*V(NRST, VSS)/r_out;

        // nPFW = warn AND bgok, with no delay, through the same driver
        drivew_on = 0.5*(1 + tanh((w*bgok - 0.5)/w_logic));
        I(drivew, VSS) <+ gs*(V(drivew, VSS) - drivew_on) + ddt(gs*tau_gate*V(drivew, VSS));
        I(VDD, NPFW) <+ drw*V(VDD, NPFW)/r_out;
        I(NPFW, VSS) <+ (1 - drw)*V(NPFW, VSS)/r_out;

        // rail current: the blocks at rest, and the crowbar of the gates on good and on warn
        // while each turns
        I(VDD, VSS) <+ i_q + i_sw*4*g*(1 - g) + i_sww*4*w*(1 - w);
    end
endmodule
