// kt_model: behavioural model of kowtune (Verilog-A, OpenVAF), fitted per corner
// by the model bench (benches/model.py) from the transistor chain with the
// extracted stage 1. All quantities are differential: v_in = V(inp,inn),
// v_out = V(outp,outn). Frequency-domain form of the midband path:
//
//   v_in  = v_src * Zin / (Zin + Rsrc)            input network: 1/Zin = gin + j w cin
//   v_g1  = kin * v_in                            coupling caps and gate bias (real)
//   v_t1  = gm1 * Z1(jw) * v_g1                   tank 1, driven by stage 1's pair
//   v_t2  = gm2 * Z2(jw) * k12 * v_t1             tank 2, driven by stage 2's pair
//   v_out = ab * v_t2                             buffer with the load it drives
//   1/Zk  = j w ck + gk + 1/(j w lk + rk)         tank k: its capacitance and net
//                                                 conductance (loss less the neg-gm cell's
//                                                 gain) across the coil, whose series loss
//                                                 rk stays in series with lk
//
// Enable: one first-order state s, tau ds/dt = u(en) - s, where u is a smooth
// step at ven. Each stage's transconductance follows h(s), which is zero until s
// reaches son and one at s = 1 (a softplus of x = (s - son) / (1 - son), width
// wsp, normalised at x = 1): the bias lines charge (s) and a pair conducts once
// its gate bias passes threshold (son), so the gain, h^2 through the two stages,
// starts late and then rises, as the chain's does. The output common mode
// follows s. s only scales transconductances, so the model stays linear in the
// signal at every instant. ddt is the only operator on time: no transition,
// cross, timer, idtmod or absdelay (OpenVAF compiles them wrongly).
//
// Internal nodes: t1, t2 carry the tank voltages; l1, l2 carry the coil
// currents as potentials (1 V for 1 A): the contribution on such a node is
// the coil's own equation, lk d(iL)/dt + rk iL - v_tk = 0.
`include "constants.vams"
`include "disciplines.vams"

module kt_model(inp, inn, outp, outn, en);
  inout inp, inn, outp, outn, en;
  electrical inp, inn, outp, outn, en;
  electrical t1, l1, t2, l2, s;

  // input network (from the chain's input admittance at 900 MHz)
  parameter real gin = 0.0 from [0:inf);        // S, differential
  parameter real cin = 0.0 from [0:inf);        // F, differential
  parameter real kin = 1.0 from [0:inf);        // gate voltage over input voltage
  // tank 1 (stage 1's in-chain pole and Q)
  parameter real gm1 = 10e-3 from [0:inf);      // S
  parameter real c1 = 1e-12 from (0:inf);       // F, differential
  parameter real g1 = 0.0;                      // S, net of the neg-gm cell
  parameter real l1v = 30e-9 from (0:inf);      // H, differential (two coils)
  parameter real r1v = 21.2 from [0:inf);       // ohm, the coils' series loss
  // coupling and tank 2
  parameter real k12 = 1.0 from [0:inf);        // stage-2 gate voltage over tank-1 voltage
  parameter real gm2 = 10e-3 from [0:inf);
  parameter real c2 = 1e-12 from (0:inf);
  parameter real g2 = 0.0;
  parameter real l2v = 30e-9 from (0:inf);
  parameter real r2v = 21.2 from [0:inf);
  // buffer
  parameter real ab = 0.5 from [0:inf);         // load voltage over tank-2 voltage
  parameter real vocm = 0.0;                    // output common mode when enabled, V
  parameter real rout = 1.0 from (0:inf);       // ohm: near-ideal voltage output
  // enable
  parameter real ven = 0.9;                     // V, half the supply
  parameter real wen = 0.05 from (0:inf);       // V, width of the smooth step
  parameter real tau = 50e-9 from (0:inf);      // s, the enable state's time constant
  parameter real son = 0.0 from [0:1);          // share of s at which the pairs start to conduct
  parameter real wsp = 0.02 from (0:inf);       // width of h's knee, in units of x

  real u, se, x, h, vg1, vd;

  analog begin
    // enable state: tau ds/dt + s = u(en)
    u = 0.5 * (1.0 + tanh((V(en) - ven) / wen));
    I(s) <+ tau * ddt(V(s)) + V(s) - u;
    se = V(s);
    x = (se - son) / (1.0 - son);
    h = ln(1.0 + exp(x / wsp)) / ln(1.0 + exp(1.0 / wsp));

    // input network across the input pins
    I(inp, inn) <+ gin * V(inp, inn) + cin * ddt(V(inp, inn));
    vg1 = kin * V(inp, inn);

    // tank 1: KCL at t1, the coil's equation on l1
    I(t1) <+ c1 * ddt(V(t1)) + g1 * V(t1) + V(l1) - gm1 * h * vg1;
    I(l1) <+ l1v * ddt(V(l1)) + r1v * V(l1) - V(t1);

    // tank 2, driven from tank 1 through the coupling
    I(t2) <+ c2 * ddt(V(t2)) + g2 * V(t2) + V(l2) - gm2 * h * k12 * V(t1);
    I(l2) <+ l2v * ddt(V(l2)) + r2v * V(l2) - V(t2);

    // buffer: each output half the differential swing about its common mode
    vd = ab * V(t2);
    I(outp) <+ (V(outp) - (vocm * se + 0.5 * vd)) / rout;
    I(outn) <+ (V(outn) - (vocm * se - 0.5 * vd)) / rout;
  end
endmodule
