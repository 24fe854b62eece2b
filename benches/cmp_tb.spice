* cmp_tb.spice  comparator decisions, delay and supply current
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/cmp.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd     = 1.8
.param tper    = 10u
.param tramp   = 1u
.param tpdoff  = 3u
.param tpdon   = 112u

.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The comparator and the kit cells have separate sources, so i(vdut) is the
* comparator alone. Both ramp with pd held high.
vdut   vdd  0 PWL(0 0 {tramp} {vdd})
vlog   vdl  0 PWL(0 0 {tramp} {vdd})
vss    vss  0 0

* ------------------------------------------------------------------------------
* Digital pins
* ------------------------------------------------------------------------------
* clk is the inverted system clock: it rises 5 us after each system edge, and
* the flop samples q on the system edge, where the comparator precharges.
vpd    pd_src   0 PWL(0 0 {tramp} {vdd} {tpdoff} {vdd} {tpdoff+2n} 0 {tpdon} 0 {tpdon+2n} {vdd})
vclk   clk_src  0 PULSE(0 {vdd} {tper/2} 2n 2n {tper/2-2n} {tper})
vsclk  sclk_src 0 PULSE({vdd} 0 {tper/2} 2n 2n {tper/2-2n} {tper})

xbpd   pd_src   vss vss vdl vdl pd   sky130_fd_sc_hd__buf_2
xbclk  clk_src  vss vss vdl vdl clk  sky130_fd_sc_hd__buf_2
xbsclk sclk_src vss vss vdl vdl sclk sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* One step per period, 2 us into precharge. Common mode and difference by period:
*   0  0.90 +1.2      4  0.90 -1m       8  0.90 +1m
*   1  0.81 +1m       5  0.99 +1m       9  0.90 +1.2
*   2  0.81 -1m       6  0.99 -1m      10  0.90 -1m
*   3  0.90 +1m       7  0.90 -1.2     11  0.90  0 (pd)
.param d1 = 1m
.param d2 = 1.2
.param a0  = 2u
.param b0  = 2.01u
.param a1  = 12u
.param b1  = 12.01u
.param a2  = 22u
.param b2  = 22.01u
.param a3  = 32u
.param b3  = 32.01u
.param a4  = 42u
.param b4  = 42.01u
.param a5  = 52u
.param b5  = 52.01u
.param a6  = 62u
.param b6  = 62.01u
.param a7  = 72u
.param b7  = 72.01u
.param a8  = 82u
.param b8  = 82.01u
.param a9  = 92u
.param b9  = 92.01u
.param a10 = 102u
.param b10 = 102.01u
.param a11 = 112u
.param b11 = 112.01u

vinp   inp_src 0 PWL(0 0.9 {a0} 0.9 {b0} {0.90+d2/2}
+  {a1} {0.90+d2/2}  {b1} {0.81+d1/2}  {a2} {0.81+d1/2}  {b2} {0.81-d1/2}
+  {a3} {0.81-d1/2}  {b3} {0.90+d1/2}  {a4} {0.90+d1/2}  {b4} {0.90-d1/2}
+  {a5} {0.90-d1/2}  {b5} {0.99+d1/2}  {a6} {0.99+d1/2}  {b6} {0.99-d1/2}
+  {a7} {0.99-d1/2}  {b7} {0.90-d2/2}  {a8} {0.90-d2/2}  {b8} {0.90+d1/2}
+  {a9} {0.90+d1/2}  {b9} {0.90+d2/2}  {a10} {0.90+d2/2} {b10} {0.90-d1/2}
+  {a11} {0.90-d1/2} {b11} 0.9)
vinn   inn_src 0 PWL(0 0.9 {a0} 0.9 {b0} {0.90-d2/2}
+  {a1} {0.90-d2/2}  {b1} {0.81-d1/2}  {a2} {0.81-d1/2}  {b2} {0.81+d1/2}
+  {a3} {0.81+d1/2}  {b3} {0.90-d1/2}  {a4} {0.90-d1/2}  {b4} {0.90+d1/2}
+  {a5} {0.90+d1/2}  {b5} {0.99-d1/2}  {a6} {0.99-d1/2}  {b6} {0.99+d1/2}
+  {a7} {0.99+d1/2}  {b7} {0.90+d2/2}  {a8} {0.90+d2/2}  {b8} {0.90-d1/2}
+  {a9} {0.90-d1/2}  {b9} {0.90-d2/2}  {a10} {0.90-d2/2} {b10} {0.90+d1/2}
+  {a11} {0.90+d1/2} {b11} 0.9)

* amp output impedance and wiring
rinp   inp_src outp 10k
rinn   inn_src outn 10k
cinp   outp vss 100f
cinn   outn vss 100f

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xdut   vdd vss outp outn clk q pd cmp
xflop  sclk q vdl vss vss vdl vdl qs sky130_fd_sc_hd__dfrtp_1

.save v(vdd) v(outp) v(outn) v(inp_src) v(inn_src) v(clk) v(q) v(qs) v(pd) i(vdut)

.control
set num_threads=1
tran 2n 140u 0 10n

meas tran vsupply find v(vdd) at=50u
let vmid  = vsupply / 2

* q held low while the supply ramps
meas tran vq_start find v(q) at=2.9u
echo "q_startup_v = $&vq_start"

* decisions: q just before precharge, and the flop output after the sample edge
let expect = vector(11)
compose expect values 1 1 0 1 0 1 0 0 1 1 0
let wrong = 0
let wrong_flop = 0
let n = 0
while n lt 11
  let tq = (n + 1) * 10e-6 - 20e-9
  let tf = (n + 1) * 10e-6 + 1e-6
  meas tran vq find v(q) at=$&tq
  meas tran vf find v(qs) at=$&tf
  let dq = vq gt vmid
  let df = vf gt vmid
  let ex = expect[n]
  if dq ne ex
    let wrong = wrong + 1
  end
  if df ne ex
    let wrong_flop = wrong_flop + 1
  end
  if n eq 1
    echo "q_p1mv_cm081 = $&dq"
  end
  if n eq 2
    echo "q_m1mv_cm081 = $&dq"
  end
  if n eq 3
    echo "q_p1mv_cm090 = $&dq"
  end
  if n eq 4
    echo "q_m1mv_cm090 = $&dq"
  end
  if n eq 5
    echo "q_p1mv_cm099 = $&dq"
  end
  if n eq 6
    echo "q_m1mv_cm099 = $&dq"
  end
  if n eq 8
    echo "q_p1mv_after_sat = $&dq"
  end
  if n eq 10
    echo "q_m1mv_after_sat = $&dq"
  end
  let n = n + 1
end
echo "wrong_decisions = $&wrong"
echo "wrong_samples = $&wrong_flop"

* decision delay, clk at the pin to q, in periods where q toggles
let tdmax = 0
foreach k 2 3 4 5 6 8 10
  let tclk = $k * 10e-6 + 5e-6 - 100e-9
  meas tran td trig v(clk) val=$&vmid td=$&tclk rise=1 targ v(q) val=$&vmid td=$&tclk cross=1
  if td gt tdmax
    let tdmax = td
  end
end
let tdec_ns = tdmax * 1e9
echo "tdec_ns = $&tdec_ns"

* q must hold from the decision through the next sample edge
let droop = 0
let n = 1
while n lt 11
  let t1 = n * 10e-6 + 6e-6
  let t2 = (n + 1) * 10e-6 + 1e-6
  meas tran qmax max v(q) from=$&t1 to=$&t2
  meas tran qmin min v(q) from=$&t1 to=$&t2
  let span = qmax - qmin
  if span gt droop
    let droop = span
  end
  let n = n + 1
end
let q_hold_mv = droop * 1000
echo "q_hold_mv = $&q_hold_mv"

* kickback onto the inputs, evaluation and precharge of period 3 (0.90 V, +1 mV)
let kp = abs(v(outp) - v(inp_src))
let kd = abs(v(outp) - v(outn) - v(inp_src) + v(inn_src))
meas tran kick_p max kp from=35u to=45u
meas tran kick_d max kd from=35u to=45u
let kick_mv = kick_p * 1000
let kick_diff_mv = kick_d * 1000
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"

* supply current, ten periods, and power-down
meas tran iavg avg i(vdut) from=10u to=110u
meas tran ipdavg avg i(vdut) from=120u to=140u
meas tran vq_pd find v(q) at=139u
let idd_ua = -iavg * 1e6
let ipd_na = -ipdavg * 1e9
echo "idd_ua = $&idd_ua"
echo "ipd_na = $&ipd_na"
echo "q_pd_v = $&vq_pd"
.endc

.end
