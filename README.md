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
| gm      | `xschem/gm.sch`               | Transconductor, Gm = 1/Rs, own CMFB               |
| amp     | `xschem/amp.sch`              | Second stage, gains 8, 32 and 128, own CMFB       |
| cmp     | `xschem/cmp.sch`              | StrongARM comparator with SR latch                |
| calib   | `rtl/calib.sv`                | Calibration search, synthesised to sky130_fd_sc_hd |
| channel | `spice/channel.spice`         | Top level                                         |

## 2 Results

The table below is copied from `build/signoff/channel/` of the last CI run.
Every figure comes from the schematic (xschem netlists of the leaf blocks and
the synthesised logic as kit cells). Rows that are not met, or whose bench is
not built yet, are listed in `signoff/pending`.

| Row | Figure | Limit | Source |
|-----|--------|-------|--------|
| bias_window | biaswin.margin_mv | ≥ 0 mV | not run in CI yet |

## 3 Use

Two commands are needed on a fresh machine, from the project's root.

| Command     | What it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make`      | Netlists the blocks, synthesises the logic and runs the whole channel at tt  |
| `make test` | Builds everything, runs pytest and `signoff run` on every configuration      |

`.ci/run` installs what the tests need and calls `make test`.

## 4 Tools

The project needs the sign-off command `signoff`, with xschem, Yosys (with
`read_slang`), ngspice and the SKY130 PDK under `$PDK_ROOT`. `signoff run`
judges every row of the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
`signoff/pending`, which CI prints.
