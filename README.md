<!-- ======================================================================
     README.md           jolt-baseline readout channel
     ====================================================================== -->

# jolt-baseline

jolt-baseline is a duty-cycled chemiresistor readout channel for SKY130. It
drives a sensor whose baseline Rb lies anywhere from 60 kOhm to 10 MOhm with an
exponential current bias, stores the baseline as the code of an 8-bit R-2R DAC,
and amplifies only the difference between the sensor voltage and the DAC by
8, 32 or 128. A StrongARM comparator and a synthesised calibration search
re-learn the baseline after every wake-up from power-down.

## 1 Block diagram

The signal path and the calibration loop are shown below.

```
 ibias ──► expbias ──IR──► sens ──┬── sensor (Rb ∥ 5 pF, dR step)
 bias[6:0] ─┘  └─ ib_dac, ib_gm,  │
               ib_amp             ▼
 vref ───► dac ───── vam ────► gm ══ iop/ion ══► amp ══ out± ══► pins
 dac[7:0], half ─┘                 (vcm) ◄────────┘  │ amp_gain[1:0]
                                                     ▼
 clk, pd, wait[4:0], gain[1:0] ──► calib ◄──── q ─── cmp ◄── clk
                    └──► bias[6:0], dac[7:0], half, amp_gain[1:0], done, err
```

| Block   | View                          | Function                                          |
|---------|-------------------------------|---------------------------------------------------|
| expbias | `xschem/expbias.sch`          | Sensor current IR = Ib·5^c·1.121^f, bias sinks    |
| dac     | `xschem/dac.sch`              | R-2R DAC, VAM = vref + (code + half/2)·LSB        |
| gm      | `xschem/gm.sch`, `layout/gm.tcl` | Transconductor, Gm = 1/Rs, own CMFB, drawn      |
| amp     | `xschem/amp.sch`              | Second stage, gains 8, 32 and 128, own CMFB       |
| cmp     | `xschem/cmp.sch`              | StrongARM comparator with SR latch                |
| calib   | `rtl/calib.sv`                | Calibration search, synthesised to sky130_fd_sc_hd |
| channel | `spice/channel.spice`         | Top level                                         |

## 2 Results

The tables below are taken from `spec/table.md` and the report of the whole
`.ci/run` on a clean clone of commit 7575296 with an empty HOME (51 min 49 s
on 8 cores of an AMD EPYC, 274 CPU minutes with eight runs at a time). gm is
simulated from its extracted layout (capacitance only) in every channel
bench, the stability bench included. The other four blocks are xschem
schematics, and the logic runs as RTL in d_cosim in the channel bench (its
kit-cell current is added by the bench's post step) and as kit cells in the
power-down and reset benches. The rows marked model come from the
real-number model with parameters from block benches on the schematic (gm
extracted) at each corner; `model_agreement` compares it with the same
blocks on transistors. The logic rows run in Icarus, and the flow rows come
from calib routed by the stock OpenROAD flow. "Where" names the corner and
parameters of the worst figure. Missed rows stand in `signoff/pending` with
their reasons, and the verdict is SIGNOFF OPEN.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| bias_window | at least 0 mV | 29.28 mV | ss | met |
| residual | at most 0.6 mV | 0.348 mV | ss, 60 kOhm | met |
| residual_mismatch | at most 0.6 mV | 0.706 mV | tt, sample 4, gain 8 | missed |
| resolution | at most 300 ppm | 169.7 ppm | ss | met |
| gain_error | at most 3 % | 0.809 % | ss, gain 8 | met |
| gain_error_mismatch | at most 3 % | 0.979 % | tt, gain 8, sample 8 | met |
| wake_up | at most 500 us | 472 us | every corner | met |
| active_current | at most 120 uA | 62.9 uA | tt | met |
| powerdown_current | at most 1 uA | 0.208 uA | ff | met |
| function_tt | 950 to 1050 ppm | 991.9 ppm | tt | met |
| function | 950 to 1050 ppm | 990.6 ppm | ff | met |
| stability_signal | at least 45 deg | 57.0 deg | ff, gain 8 | met |
| stability_cmfb_gm | at least 45 deg | 54.2 deg | ff | met |
| stability_cmfb_amp | at least 45 deg | 70.0 deg | ss | met |
| stability_local | at least 45 deg | 53.9 deg | ff, bias loop | met |
| startup | at most 50 us | 42.4 us | ss | met |
| logic_reset | at most 0 | 0 | Icarus, gate level | met |
| model_agreement | at most 5 % | 0.645 % | ss, model against transistors | met |
| logic_bench | at most 0 | 0 | Icarus, model with RTL | met |
| flow_setup_slack | at least 0 ns | 4996.9 ns | slow, routed calib | met |
| flow_hold_slack | at least 0 ns | 0.120 ns | fast, routed calib | met |
| flow_violations | at most 0 | 0 | routed calib | met |
| wake_up_10meg_model (stretch) | at most 3000 us | 2452 us | every corner, model, wait 24 | met |
| resolution_stretch (stretch) | at most 200 ppm | 169.7 ppm | ss | met |

The project adds rows of its own for cases that the rows above would not
see.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| residual_settle (1.091 MOhm, 10 pF) | at most 0.6 mV | 0.151 mV | ss | met |
| open_sensor, shorted_sensor | err high, bias code 0 | err 1, code 0 | tt | met |
| gain_error_low_baseline (0.60 V) | at most 3 % | 1.112 % | ff, gain 8 | met |
| gain_error_mismatch_low_baseline | at most 3 % | 0.979 % | tt, gain 8, sample 8 | met |
| stability rows at gains 8 and 32 | at least 45 deg | 53.9 deg | ff, gain 8 | met |
| dac_step | at most 0.83 mV | 0.798 mV | ff | met |
| dac_step_mismatch | at most 0.83 mV | 0.800 mV | tt, sample 5 | met |
| residual_dac_step (987 kOhm) | at most 0.6 mV | 0.259 mV | tt | met |
| model_read (1000 ppm step on the model) | 950 to 1050 ppm | 985.8 ppm | ff, model | met |

`signoff run signoff/gm.toml` passes on the same run: DRC is clean in
KLayout and Magic, LVS matches, and `gm_gain_error` is 0.907 % at worst (ff)
with the extracted layout. The four planted faults (`tests/faults/`) were
all caught: `gain32_tap_short` by `gain_error` (6.84 % at ff, gain 32),
`gain128_tap_short` by `model_read` (924.3 ppm at ff), `index_without_reset`
by `logic_reset` (231 unknown bits) and `gm_rs_bus_open` by gm's LVS. The
routed calib occupies a die of 6245.7 um² (core 5607.9 um²).

## 3 Calibration

After pd falls the logic waits six clocks, searches the bias index at DAC
code 192, confirms it at code 0 and then sets the DAC code by successive
approximation with half low. half rises after the last bit, done rises and
amp_gain takes the gain pins. An open or shorted sensor ends with err and done
high and the bias index at 0. The wait pins set the clocks allowed for each
bias decision, which must cover the sensor's Rb·C.

| Pin        | Direction | Range or level                                     |
|------------|-----------|----------------------------------------------------|
| vdd, vss   | supply    | 1.62 to 1.98 V, 0 to 70 C                          |
| ibias      | input     | 60 nA into the pin, flows to vss also in power-down |
| vref       | input     | 0.55 V through at most 100 Ohm                     |
| clk        | input     | 100 kHz                                            |
| pd         | input     | high is off, and must be high while vdd ramps      |
| wait[4:0]  | input     | clocks per bias decision, 0 counts as 1            |
| gain[1:0]  | input     | 00 is 8, 01 is 32, 10 and 11 are 128               |
| sens       | analog    | sensor, 60 kOhm to 10 MOhm with 5 pF               |
| outp, outn | output    | vdd/2 ± 0.5 V                                      |
| done, err  | output    | calibration finished, no valid bias index found    |
| bias[6:0], dac[7:0] | output | stored codes; Rb follows from both           |

## 4 Real-number model

`model/channel.sv` holds `channel_model`, a real-number model of the channel
for the sensor chip's simulations. It instantiates the calibration logic of
`rtl/calib.sv` unchanged and replaces the five analog blocks by the
equations below, which advance on a fixed step of 50 ns (`step_time`).

| Block   | Model                                                                                   |
|---------|-----------------------------------------------------------------------------------------|
| sensor  | C·dVsens/dt = IR − Vsens/(Rb·(1 + dR/Rb)), with C = csens                                |
| expbias | IR = Ib·5^c·1.121^f·(1 + ir_err_L) with L = 14c + f, falling to 0 over the last ir_knee below ir_open; 0 in power-down, rising as 1 − exp(−t/bias_tau) after pd falls |
| dac     | VAM = vref + dac_offset + the weights of the bits that are set + dac_half when half is high; vam_pd in power-down |
| gm, amp | vout settles with amp_tau towards A·(1 + gain_err_A)·(Vsens − VAM − offset_A + noise), held within vout_min to vout_max; A is 128 while the logic calibrates and the gain pins once done; the gain rises as 1 − exp(−t/loop_tau) after pd falls; vout_pd in power-down |
| cmp     | q = (vout > cmp_offset), taken cmp_delay after each falling clk edge and held through the rising edge; done stops it; q_pd in power-down |
| noise   | input-referred, a seeded sequence sampled at twice noise_band with an rms of noise_density·√noise_band, joined by straight lines |

An open sensor therefore settles at ir_open and a short at 0, and both end
with err high. The model leaves out the settling of IR after a code change
(after a carry in the low range the bias takes tens of microseconds), the
output resistance of expbias, any capacitance on sens other than csens, the
DAC's settling and any nonlinearity that the bit weights do not carry, gm's
linear range inside the output swing, recovery from saturation beyond the
first-order time constant, the comparator's kick, metastability and noise,
the supply current and mismatch. Its noise is the 1 to 100 Hz density of the
noise bench at 10 MOhm, applied at every Rb.

The ports are fixed, because the logic bench uses the same interface. Real
ports work in Icarus 13 as declared.

| Port        | Direction | Meaning                                          |
|-------------|-----------|--------------------------------------------------|
| clk         | input     | 100 kHz from the bench                           |
| pd          | input     | high is off                                      |
| wait_clocks | input     | wait[4:0]                                        |
| gain        | input     | 00 is 8, 01 is 32, 10 and 11 are 128             |
| rb          | input     | sensor baseline in ohm (1 for a short, 1e12 for an open) |
| csens       | input     | sensor capacitance in F                          |
| dr_ppm      | input     | dR/Rb in ppm                                     |
| vsens, vam  | output    | sensor and DAC voltages in V                     |
| vout        | output    | outp − outn in V                                 |
| bias, dac, half, done, err | output | as the channel's pins               |

The parameters have nominal values built in. `+model_params=FILE` replaces
them at time 0 from a file of `name value` lines (SI units, `#` starts a
comment line), and an unknown name or a line without a value stops the run.
`+model_seed=N` seeds the noise in place of noise_seed. The model bench
writes every parameter from block benches at its corner.

| Parameter | Unit | Meaning | Taken from |
|-----------|------|---------|------------|
| ib | A | base current, 60 nA | bench value |
| ir_err_0 to ir_err_59 | | IR error of each index | `benches/model_expbias.spice`, each index with Rb set for 0.65 V |
| ir_open, ir_knee | V | open-sensor level; width of the compliance knee (0.1 V, not measured) | `benches/model_expbias.spice` |
| bias_tau, loop_tau | s | settling of IR and of the bias sinks after pd falls, 1 % time over ln 100 | `benches/model_expbias.spice` |
| vref, dac_offset | V | reference at the pin; VAM(0) − vref | `benches/model_dac.spice` |
| dac_bit_0 to dac_bit_7, dac_half | V | weight of each bit and of half | `benches/model_dac.spice` |
| vam_pd | V | VAM in power-down | `benches/model_dac.spice` |
| gain_err_8, gain_err_32, gain_err_128 | | Gm·Rd against 8, 32 and 128, for ±0.25 V at the output | `benches/model_gain.spice` |
| offset_8, offset_32, offset_128 | V | input offset of gm and amp at each gain | `benches/model_gain.spice` |
| amp_tau | s | 63 % time of a two-code DAC step at gain 128 | `benches/model_gain.spice` |
| vout_max, vout_min, vout_pd | V | output swing; output in power-down | `benches/model_gain.spice` |
| cmp_offset, cmp_delay, q_pd | V, s, | threshold at the comparator's input; decision time; q in power-down | `benches/model_cmp.spice` |
| noise_density, noise_band | V/√Hz, Hz | input noise over 1 to 100 Hz at 10 MOhm divided by √99; 100 Hz | `benches/noise.spice` |
| noise_seed, step_time | , s | seed of the noise; time step | bench values |

The model bench, `python3 scripts/model_bench.py`, is a command bench of
`signoff/channel.toml`. At each corner it runs the five parameter benches,
one ngspice at a time, writes `model_params.txt` in its run folder, and
runs the model in Icarus (`benches/model_run.sv`) at Rb = 1 MOhm with 5 pF
and a wait of 2: pd release, calibration, then dR/Rb stepped by +1000 ppm at
gain 128. It then applies the model's bias index, DAC code and half to the
blocks on transistors (`benches/model_chain.spice`) and takes the same step.
The windows are those of the channel bench, 15 us before the step and 25 to
40 us after, and read_ppm = (after − before)/(128·Vsens)·1e6. No parameter
comes from the transistor step. Last, the model alone wakes at 10 MOhm with
the wait of the rule below. The bench prints the figures in the table.

| Figure | Meaning |
|--------|---------|
| read_ppm | the model's own reading of the step (row model_read) |
| step_err_pct | 100·abs(model step − transistor step)/abs(transistor step) (row model_agreement) |
| wake10_us | pd fall to done rise at 10 MOhm (row wake_up_10meg_model) |
| wait10 | the wait used at 10 MOhm |

The wait is the smallest whose wait + 1 clocks cover five time constants of
Rb·C, and at least 1. This gives 2 at 1 MOhm and 24 at 10 MOhm with 5 pF. An
Rb·C above 64 us needs more than the 31 clocks that the pins hold, and the
bench then stops.

The bench at one corner runs as
`signoff sim signoff/channel.toml model --corner tt --samples 0 --out build/signoff/model-tt`.
`make
model-records` runs it at tt, ss and ff one after another, then calibrates
the model over 200 values of Rb with each corner's parameters and sweeps its
DAC over every code. Its results are in "Records on the real-number model".
The model alone runs with

    iverilog -g2012 -o model_run.vvp model/channel.sv rtl/calib.sv benches/model_run.sv
    vvp -n model_run.vvp +model_params=FILE +rb=1e6 +csens=5e-12 +wait=2 +gains=1

where `+gains=1` adds the residual at gains 32 and 8 and `+dac_sweep=1`
prints VAM at every code instead.

## 5 Use

Two commands are needed on a fresh machine, from the project's root.

| Command     | What it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make`      | Netlists the blocks, draws and extracts gm, synthesises the logic and runs the whole channel at tt and 1 MOhm (about 7 minutes) |
| `make test` | Builds everything, runs pytest and `signoff run` on every configuration, and prints `signoff/pending` |

`.ci/run` installs what the tests need and calls `make test`. Most of its
time goes to the 17 whole-channel transients, the 78 runs of the gain bench
and the planted faults. The whole `.ci/run` of commit 7575296 took 51 min
49 s on 8 cores of an AMD EPYC (274 CPU minutes), against an aim of 30
minutes; earlier trees took 73 min 57 s on a 2.0 GHz Xeon and 27 min 45 s on
a faster machine. On 2 cores of the same EPYC (`taskset -c 0,1`, commit
7618b4a, the same product with documents changed) it was green with the
same figures but took 2 h 17 min 27 s, which is above CI's 120-minute limit.
Both stand open as `ci_time` in `signoff/pending` (design notes, section
1.22).
Other targets serve runs outside CI.

| Command              | What it does                                                          |
|----------------------|-----------------------------------------------------------------------|
| `make flow`          | Takes calib through the stock OpenROAD flow into `build/flow`         |
| `make plots`         | Draws the datasheet's plots into `doc/` from a whole run in `build/signoff/channel` |
| `make model-records` | Calibrates the model over 200 values of Rb at tt, ss and ff and sweeps its DAC, into "Records on the real-number model" |
| `make crossings`, `make records` | Repeat the recorded runs of the design notes (section 2) |
| `make settle-slow`   | Runs the channel at 8.6 MOhm with 10 pF and a wait of 24 clocks, about 2.5 ms of transient |

`make test` also draws the plots into `build/plots` from its own run, which
shows that the plot script reads that run's outputs.

## 6 Tools

The project needs the sign-off command `signoff`, with xschem, Magic, Netgen,
KLayout, Yosys (with `read_slang`), Icarus Verilog, ngspice with its d_cosim
code model, OpenROAD-flow-scripts under `$FLOW_HOME` and the SKY130 PDK
under `$PDK_ROOT`, and Python with pytest and matplotlib (`.ci/run` installs
both). `signoff run` judges every
row of the specification. Its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failure stands in
`signoff/pending`, which CI prints.
