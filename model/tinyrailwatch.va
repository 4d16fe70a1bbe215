// tinyrailwatch: behavioural model of the brown-out and power-on reset monitor
//
// Ports as the top, ip/tinyrailwatch.sp: VDD VSS NRST. Continuous expressions only: no cross,
// timer, transition, idtmod, absdelay or other event function (OpenVAF compiles them and gets
// them wrong). Every state is a node whose voltage is the state, relaxed by ddt.
//
// Equations, with rail = V(VDD, VSS) and dT = T - tref:
//   vbg   = (vbg0 + vbg1 dT + vbg2 dT^2 + vbg3 dT^3 + vbg4 dT^4 + vbg_rail (rail - rail_ref)) * on(rail)
//   ratio = ratio_rise + (ratio_fall - ratio_rise) * good        hysteresis: hys = NOT good
//   tap   : tau_tap d(tap)/dt = ratio rail - tap                 the string's lag
//   good  : tau_comp d(good)/dt = 1/2 (1 + tanh((tap - vbg - vos(T)) / vwidth)) - good
//   bgok  = 1/2 (1 + tanh((rail - bgok_rail) / bgok_width))
//   run   = good bgok
//   cap   : c_timer d(cap)/dt = run (rail - cap) / r_timer - (1 - run) cap / r_dump
//   done  : tau_schmitt d(done)/dt = 1/2 (1 + tanh((cap - vth) / k_width)) - done,
//           vth = rail (k_low + (k_high - k_low) (1 - done))    the smooth Schmitt
//   drive : tau_gate d(drive)/dt = 1/2 (1 + tanh((run done - 1/2) / w_logic)) - drive
//                                                                    the gates' gain and delay
//   NRST  : drive / r_out to VDD and (1 - drive) / r_out to VSS    push-pull into the load
//   I(VDD, VSS) = i_q + i_sw 4 good (1 - good)                      rest current, crowbar of the
//                                                                    gates on good while it turns
//
// model/model_bench.py fits the parameters at a corner from block simulations, with
// model/model_fit.py; the defaults below are typical values (tt, 27 C). Not fitted: tref and
// rail_ref (where the polynomial is taken), bg_width, bgok_width, r_dump, k_width, tau_schmitt,
// w_logic and tau_gate, each far from what the falling threshold reads.

`include "constants.vams"
`include "disciplines.vams"

module tinyrailwatch(VDD, VSS, NRST);
    inout VDD, VSS, NRST;
    electrical VDD, VSS, NRST;
    electrical tap, good, cap, done, drive;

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

    // divider: tap ratio with the foot switch open (falling) and closed (rising), and the
    // string's time constant
    parameter real ratio_fall = 0.3795 from (0:1);
    parameter real ratio_rise = 0.3681 from (0:1);
    parameter real tau_tap = 0.3e-6 from [0:1e-3);

    // comparator: offset polynomial in temperature, tanh width (VDD / 2 over the DC gain), and
    // the time constant of its output. The offset is the trip on the ramp bench's 1 V/ms fall,
    // tap-referred, from the comparator's own bench at -40, 27 and 125 C: mostly its delay at a
    // small overdrive, since its DC trip at the corner is within 0.02 mV of vbg. The model takes
    // it in both directions, so its rising threshold is not held to the transistors'.
    parameter real vos0 = -1.2e-3 from (-0.05:0.05);
    parameter real vos1 = 0.0 from (-1e-3:1e-3);
    parameter real vos2 = 0.0 from (-1e-4:1e-4);
    parameter real vwidth = 0.1e-3 from (0:0.05);
    parameter real tau_comp = 0.4e-6 from (0:1e-3);

    // bandgap check: the rail at which bgok rises
    parameter real bgok_rail = 2.25 from (0.5:3.6);
    parameter real bgok_width = 0.01 from (0:0.5);

    // release timer: a current (rail - cap) / r_timer into c_timer while run is high, a dump
    // through r_dump while it is low, and a Schmitt at k_high and k_low of the rail
    parameter real c_timer = 5e-12 from (0:1e-9);
    parameter real r_timer = 3.8e6 from (0:1e9);
    parameter real r_dump = 1e3 from (0:1e6);
    parameter real k_high = 0.65 from (0:1);
    parameter real k_low = 0.35 from (0:1);
    parameter real k_width = 0.03 from (0:1);
    parameter real tau_schmitt = 20e-9 from (0:1e-5);

    // reset logic and output: the gates' width and delay, the driver's resistance, the rail
    // current at rest and the peak crowbar current of the gates that good drives, while it turns.
    // w_logic and tau_gate are not fitted: the gates' gain is 1e5 and more, and 1 / (2 w_logic)
    // = 500 still turns nRST within 0.2% of good's swing; their delay is under a nanosecond, and
    // the rail moves by 0.1 uV in tau_gate on the ramp bench's 1 V/ms fall.
    parameter real w_logic = 1e-3 from (0:0.5);
    parameter real tau_gate = 0.1e-9 from (0:1e-6);
    parameter real r_out = 1.5e3 from (0:1e6);
    parameter real i_sw = 0.0 from [0:0.1);
    parameter real i_q = 12e-6 from [0:1e-3);

    // states carry a small conductance so that their equations sit at the scale of currents
    // in the circuit
    real gs;
    real rail, dt, on, vbg, vos, ratio, good_on, bgok, run, vth, done_on, drive_on;

    analog begin
        gs = 1e-6;
        rail = V(VDD, VSS);
        dt = $temperature - `P_CELSIUS0 - tref;

        // bandgap reference
        on = 0.5*(1 + tanh((rail - bg_on)/bg_width));
        vbg = (vbg0 + dt*(vbg1 + dt*(vbg2 + dt*(vbg3 + dt*vbg4))) + vbg_rail*(rail - rail_ref))*on;

        // divider with hysteresis through the switched ratio
        ratio = ratio_rise + (ratio_fall - ratio_rise)*V(good, VSS);
        I(tap, VSS) <+ gs*(V(tap, VSS) - ratio*rail) + ddt(gs*tau_tap*V(tap, VSS));

        // comparator, good = 1 while the tap is above vbg
        vos = vos0 + dt*(vos1 + dt*vos2);
        good_on = 0.5*(1 + tanh((V(tap, VSS) - vbg - vos)/vwidth));
        I(good, VSS) <+ gs*(V(good, VSS) - good_on) + ddt(gs*tau_comp*V(good, VSS));

        // run = good AND bgok
        bgok = 0.5*(1 + tanh((rail - bgok_rail)/bgok_width));
        run = V(good, VSS)*bgok;

        // release timer
        I(cap, VSS) <+ ddt(c_timer*V(cap, VSS)) - run*(rail - V(cap, VSS))/r_timer
                       + (1 - run)*V(cap, VSS)/r_dump;
        vth = rail*(k_low + (k_high - k_low)*(1 - V(done, VSS)));
        done_on = 0.5*(1 + tanh((V(cap, VSS) - vth)/k_width));
        I(done, VSS) <+ gs*(V(done, VSS) - done_on) + ddt(gs*tau_schmitt*V(done, VSS));

        // nRST = run AND done, through the gates into a push-pull driver of resistance r_out
        drive_on = 0.5*(1 + tanh((run*V(done, VSS) - 0.5)/w_logic));
        I(drive, VSS) <+ gs*(V(drive, VSS) - drive_on) + ddt(gs*tau_gate*V(drive, VSS));
        I(VDD, NRST) <+ V(drive, VSS)*V(VDD, NRST)/r_out;
        I(NRST, VSS) <+ (1 - V(drive, VSS))*V(NRST, VSS)/r_out;

        // rail current: the blocks at rest, and the crowbar of the gates on good while it turns
        I(VDD, VSS) <+ i_q + i_sw*4*V(good, VSS)*(1 - V(good, VSS));
    end
endmodule
