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
`.ci/run` on a clean clone of commit 4389238 with an empty HOME (73 min 57 s
on 8 cores of a 2.0 GHz Xeon, 548 CPU minutes with eight runs at a time; every
figure equals that of the run of commit 921b025, which took 27 min 45 s on a
faster machine). gm is simulated from its extracted layout (capacitance
only) in every bench, the stability bench included. The other four blocks are
xschem schematics, and the logic runs as RTL in d_cosim in the channel bench
(its kit-cell current is added by the bench's post step) and as kit cells in
the power-down and reset benches. No figure comes from a model. "Where" names
the corner and parameters of the worst figure. Missed and unmeasured rows
stand in `signoff/pending` with their reasons, and the verdict is SIGNOFF
OPEN.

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
| model_agreement, logic_bench, flow rows | | not measured | | not built |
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

`signoff run signoff/gm.toml` passes on the same run: DRC is clean in
KLayout and Magic, LVS matches, and `gm_gain_error` is 0.907 % at worst (ff)
with the extracted layout. The planted faults (`tests/faults/`), two of the
channel and one of the gm layout, were all caught.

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

## 4 Use

Two commands are needed on a fresh machine, from the project's root.

| Command     | What it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make`      | Netlists the blocks, draws and extracts gm, synthesises the logic and runs the whole channel at tt and 1 MOhm (about 7 minutes) |
| `make test` | Builds everything, runs pytest and `signoff run` on every configuration, and prints `signoff/pending` |

`.ci/run` installs what the tests need and calls `make test`. Most of its
time goes to the 17 whole-channel transients and the 78 runs of the gain
bench. The whole `.ci/run` of commit 4389238 took 73 min 57 s on 8 cores of
a 2.0 GHz Xeon (548 CPU minutes with eight runs at a time, an estimated 280
when its runs do not share the machine), and that of commit 921b025 took 27 min 45 s and
170 CPU minutes on a faster machine. A 2-core machine therefore needs an
estimated 85 to 100 minutes at the speed of the faster machine and about 145
minutes at that of the slower one, which is above CI's 120-minute limit; that
stands open as `ci_time` in `signoff/pending` (design notes, section 1.22).
`make crossings` and `make records` repeat the recorded runs of the
design notes (section 2), and `make settle-slow` runs the channel at
8.6 MOhm with 10 pF and a wait of 24 clocks, about 2.5 ms of transient, which
is too long for CI.

## 5 Tools

The project needs the sign-off command `signoff`, with xschem, Magic, Netgen,
KLayout, Yosys (with `read_slang`), Icarus Verilog, ngspice with its d_cosim
code model and the SKY130 PDK under `$PDK_ROOT`. `signoff run` judges every
row of the specification. Its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failure stands in
`signoff/pending`, which CI prints.
