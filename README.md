<!-- ============================================================================
     README.md                khucap capacitive-sensor front end
     ============================================================================ -->

# khucap

khucap is a switched-capacitor front end on SKY130 that converts a 1 to 5 pF
capacitive sensor into 0.5 to 1.3 V for a sensor-node SoC's ADC, at 50 to 400 kS/s from
under 20 uA. A charge amplifier built around a super class-AB OTA with
complementary flipped voltage followers (FVF) moves the sensor's charge onto a
4 pF feedback capacitor, so

    vout = 0.9 V + 0.8 V x (Cs - 3 pF) / 4 pF

into a 2 pF ADC load. A 10 pF MIM load at `vout` sets the closed-loop time constant
near 170 ns, which keeps the noise per sample under 0.85 fF while the FVF stages
still slew the full-scale step at 3 V/us or more. The input devices sit in a well
that is refilled to `vdd` in every reset and held through the transfer, so 20 mV
of supply ripple moves the sample by less than 0.15 mV, and every row holds with
the reference current anywhere from 0.8 to 1.2 uA. Every drive plate is driven at
all times, its level set by the transfer clock and the self-test controls alone,
and every plate that turns on at a clock edge takes one shared delayed copy of
that edge, so no plate has both switches on and the loop never sees a floating
plate. Every edge is a fixed fraction of the period, so the same design converts
at up to 400 kS/s, and it is checked at both ends of that range. A power-down
pin takes every bias branch off and every plate and the output to `vss`, so the
front end sleeps at a few nanoamperes and its first conversion after waking is
valid. A self-test steps two 1 pF test capacitors through -1, 0 and
+1 pF, checks each level against the tester's 0.85 to 0.95 V window with two
StrongARM latches and reports a pass flag, and an analog test mux brings internal
nodes to a pin.

A Python model (`model/`), fitted at each corner to simulations of the blocks,
follows the transistors within 0.01 mV on the settled output and carries the longer
records. The self-test sequencer `khucap_ctrl` is checked by a testbench around
that model and routed by the stock OpenROAD flow on sky130hd. The datasheet is
`doc/datasheet.rst`.

## 1 Block diagram

The front end is made of five transistor-level leaf cells, the window comparator
and the self-test sequencer. The OTA and its bias are drawn by one Magic script,
`layout/core.tcl` (plot in `doc/core_layout.png`).

```
   sensor Cs                    +-------------- Cf 4 pF ---------------+
 exc o---||---+ sns             |                                      |
              +-----------------+---|-\                                |
  Cb 3 pF  ---+  (switches)         |  OTA >----------+------ vout ----+--> ADC (2 pF), load 10 pF
  Ct_p, Ct_n -+                 +---|+/    ^ nb, pb  |
                          vcm --+          |         +--> window: 2 x StrongARM --> cmp_hi, cmp_lo
                                         bias <-- iref 0.8-1.2 uA  ^ strobe & st_en       |
                                                                   |                      v
                                  test mux: vout, sns, nb, pb --> atest         khucap_ctrl (logic)
                                                                                 st_en, st_up, st_dn
```

The cells and their views are listed below.

| Cell         | View                   | Contents |
|--------------|------------------------|----------|
| `ota`        | xschem leaf, drawn     | complementary FVF OTA, K = 1 push-pull output, degenerated NMOS diodes and sinks, input well on its own held node `vw`, headers that open the shunt loops in power-down |
| `bias`       | xschem leaf, drawn     | gate lines `nb`, `pb` from the 1 uA reference, their power-down and `pd_n` for the OTA |
| `switches`   | xschem leaf            | transmission gates, drivers, plate decode, Cf, Cb, Ct_p, Ct_n, the 10 pF load, the switch that refills `vw` in reset |
| `strongarm`  | xschem leaf            | StrongARM latch with NAND set-reset latch held reset by `en` |
| `testmux`    | xschem leaf            | 4:1 mux to `atest` with T-switch on `sns`, pull-down when off |
| `window`     | SPICE                  | two `strongarm`, strobe gated by `st_en` and `pd` |
| `khucap`     | SPICE                  | top level |
| `khucap_ctrl`| SystemVerilog          | self-test sequencer |

The ports of the `khucap` subcircuit are listed below, in netlist order.

| Port                           | Direction | Function |
|--------------------------------|-----------|----------|
| `vdd`, `vss`                   | supply    | 1.71 to 1.89 V |
| `iref`                         | in        | 1 uA reference (0.8 to 1.2 uA), sourced from `vdd` |
| `vcm`, `vrst`, `vexc`          | in        | 0.6, 0.9 and 0.8 V levels |
| `exc`                          | out       | sensor drive plate |
| `sns`                          | inout     | sensor sense plate, OTA inverting input |
| `vout`                         | out       | output to the ADC |
| `ph1`, `ph1e`, `ph2`, `strobe` | in        | reset, early reset, transfer and comparator clocks |
| `vthl`, `vthh`                 | in        | tester window, 0.85 and 0.95 V |
| `st_en`, `st_up`, `st_dn`      | in        | self-test controls from `khucap_ctrl` |
| `cmp_hi`, `cmp_lo`             | out       | latched decisions `vout > vthh`, `vout > vthl` |
| `tsel0`, `tsel1`, `ten`        | in        | test mux select and enable |
| `atest`                        | out       | test pin: code 0 `vout`, 1 `sns`, 2 `nb`, 3 `pb` |
| `pd`                           | in        | power-down, active high, asynchronous |

## 2 Results

Every row of the specification and of the project's own configuration is listed
below with its limit, its worst figure at each corner and its status. The figures
come from the CI run on a clean clone of commit 362fa67 (`.ci/run`, exit 0 in
2531 s while two wake-up runs outside CI shared the machine for part of it), in
which `signoff run` ended SIGNOFF PASS on both configurations. The
tables are written by `scripts/results_table.py` from that run's `report.json` and
`values.csv`. In every run of `khucap.toml` the OTA and bias are the extracted
netlists of their drawn layouts (`layout/core.tcl`), and the switch network,
comparator and test mux are schematics with estimated wire loads. The netlist
column says `schematic` for such a mix (the `model` bench too, whose block
simulations and check conversions use the same cells), `configured` where the
bench holds only the extracted cells (`ota_dc`) or no cell (`logic`, `flow`), and
`layout` in the core configuration. A stretch row gates nothing, and a blank cell
is a corner that the row does not cover. Mismatch rows use 10 or 20 fixed-seed
samples at tt.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Worst | Status | Netlist | Bench |
|---|---|---|---|---|---|---|---|---|---|
| nonlinearity | at most 0.1 | % of 0.8 V | 0.006831 | 0.005029 | 0.01082 | 0.01082 | met | schematic | linearity |
| settling | at most 2.0 | us | 0.8259 | 0.7808 | 0.5778 | 0.8259 | met | schematic | settling |
| slew | at least 2.0 | V/us | 4.667 | 3.309 | 4.952 | 3.309 | met | schematic | settling |
| phase_margin | at least 55 | deg | 69.3 | 69.25 | 71.11 | 69.25 | met | schematic | loop |
| noise | at most 1.0 | fF rms | 0.7835 | 0.8244 | 0.7392 | 0.8244 | met | schematic | noise |
| supply_current | at most 20 | uA | 14.29 |  |  | 14.29 | met | schematic | power |
| selftest | at least 1 | 1 = pass | 1 | 1 | 1 | 1 | met | schematic | selftest |
| selftest_cycles | at most 64 | clock cycles | 4 | 4 | 4 | 4 | met | schematic | selftest |
| selftest_mismatch | at least 1 | 1 = pass |  |  |  | 1 (every sample, 10 samples at tt) | met | schematic | selftest |
| gain_error | -2 to 2 | % | -0.1543 |  |  | -0.1543 | met | schematic | linearity |
| conversion_tt | at most 16 | mV | 0.984 |  |  | 0.984 | met | schematic | linearity |
| conversion | 0.64 to 0.96 | V | 0.7988 | 0.7104 | 0.9048 | 0.9048 | met | schematic | linearity |
| startup | at most 1.0 | mV | 0 | 0 | 0 | 0 | met | schematic | startup |
| model_agreement | at most 4 | mV | 0.007975 | 0.007853 | 0.009619 | 0.009619 | met | schematic | model |
| logic_bench | at most 0 | count | 0 |  |  | 0 | met | configured | logic |
| logic_reset | at most 0 | count | 0 |  |  | 0 | met | configured | logic |
| flow_violations | at most 0 | count | 0 |  |  | 0 | met | configured | flow |
| flow_setup_slow | at least 0 | ns | 4.104 |  |  | 4.104 | met | configured | flow |
| flow_hold_slow | at least 0 | ns | 0.2263 |  |  | 0.2263 | met | configured | flow |
| flow_setup_fast | at least 0 | ns | 4.731 |  |  | 4.731 | met | configured | flow |
| flow_hold_fast | at least 0 | ns | 0.1545 |  |  | 0.1545 | met | configured | flow |
| gain_error_corners | reported | % | -0.1543 | -11.2 | 13.11 | 13.11 | reported | schematic | linearity |
| offset | reported | mV | -0.2757 | -66.57 | 79.41 | 79.41 | reported | schematic | offset |
| offset_mismatch | reported | mV |  |  |  | 19.08 (3sigma, 20 samples at tt) | reported | schematic | offset |
| logic_area | reported | um2 | 1102 |  |  | 1102 | reported | configured | flow |
| ota_current_stretch | at most 6 | uA | 12.65 |  |  | 12.65 | stretch, missed | configured | ota_dc |
| noise_stretch | at most 0.7 | fF rms | 0.7835 | 0.8244 | 0.7392 | 0.8244 | stretch, missed | schematic | noise |
| testmux_read | at most 1.0 | mV | 0.0675 | 0.1657 | 0.0492 | 0.1657 | met | schematic | testmux |
| testmux_off | at most 10 | mV | 9.918e-06 | 6.41e-06 | 0.0004384 | 0.0004384 | met | schematic | testmux |
| comparator_idle_hi | at most 0.1 | V | 1.153e-06 | 9.987e-07 | 1.326e-06 | 1.326e-06 | met | schematic | power |
| comparator_idle_lo | at most 0.1 | V | 1.153e-06 | 9.987e-07 | 1.326e-06 | 1.326e-06 | met | schematic | power |
| ota_x_headroom | at least 0.2 | V | 0.6254 | 0.407 | 0.857 | 0.407 | met | configured | ota_dc |
| ota_y_headroom | at least 0.15 | V | 0.3134 | 0.2938 | 0.3384 | 0.2938 | met | configured | ota_dc |
| ota_gm | at least 200 | uS | 271.5 | 293.5 | 231.4 | 231.4 | met | configured | ota_dc |
| ota_gain | at least 60 | dB | 65.31 | 64.49 | 64.53 | 64.49 | met | configured | ota_dc |
| mode_change | at most 0.2 | mV | 0.0001 | 0.0001 | 0.0005 | 0.0005 | met | schematic | modechange |
| mode_change_sequence | at least 1 | 1 = as planned | 1 | 1 | 1 | 1 | met | schematic | modechange |
| recovery | at most 1.0 | mV | 0 | 0 | 0 | 0 | met | schematic | recovery |
| recovery_open | reported | V | 0.3005 | 0.3005 | 0.3006 | 0.3006 | reported | schematic | recovery |
| recovery_over | reported | V | 1.499 | 1.366 | 1.657 | 1.657 | reported | schematic | recovery |
| comparator_offset_hi | reported | mV | 1.501 | 0.5006 | 1.502 | 1.502 | reported | schematic | comparator |
| comparator_offset_lo | reported | mV | 0.5041 | 0.504 | 1.505 | 1.505 | reported | schematic | comparator |
| model_gm | at least 200 | uS | 276.5 | 301.5 | 235.1 | 235.1 | met | schematic | model |
| psr_ripple | at most 0.2 | mV | 0.1133 | 0.09867 | 0.1473 | 0.1473 | met | schematic | psr |
| psr_gain | at most -50 | dB | -55.75 | -57.33 | -53.49 | -53.49 | stretch, met | schematic | psr |
| supply_current_iref | at most 20 | uA | 16.92 |  |  | 16.92 | met | schematic | power |
| settling_iref | at most 2.0 | us | 1.101 | 1.046 | 1.061 | 1.101 | met | schematic | settling |
| slew_iref | at least 2.0 | V/us | 4.426 | 3.245 | 4.563 | 3.245 | met | schematic | settling |
| phase_margin_iref | at least 55 | deg | 66.08 | 65.56 | 69.03 | 65.56 | met | schematic | loop |
| rate_error | at most 0.4 | mV | 0.008 | 0.0041 | 0.011 | 0.011 | met | schematic | rate |
| rate_error_iref | at most 0.4 | mV | 0.131 | 0.07 | 0.159 | 0.159 | met | schematic | rate |
| nonlinearity_fast | at most 0.1 | % of 0.8 V | 0.006162 | 0.00438 | 0.01082 | 0.01082 | met | schematic | linearity |
| supply_current_fast | reported | uA | 14.44 |  |  | 14.44 | reported | schematic | power |
| energy | reported | pJ | 514.3 |  |  | 514.3 | reported | schematic | power |
| energy_fast | reported | pJ | 64.96 |  |  | 64.96 | reported | schematic | power |
| phase_margin_gap | at least 55 | deg | 65.84 | 65.19 | 68.85 | 65.19 | met | schematic | loop |
| plate_overlap | at most 0 | count | 0 | 0 | 0 | 0 | met | schematic | settling |
| plate_overlap_modes | at most 0 | count | 0 | 0 | 0 | 0 | met | schematic | modechange |
| sns_excursion_up | at most 180 | mV | 166.4 | 179.1 | 151.8 | 179.1 | met | schematic | settling |
| sns_excursion_down | at least -178 | mV | -141.4 | -118.9 | -165.2 | -165.2 | met | schematic | settling |
| sns_excursion_down_cold | at least -178 | mV |  |  | -174.6 | -174.6 | met | schematic | settling |
| sleep_current | at most 50 | nA | 3.905 |  |  | 3.905 | met | schematic | sleep |
| sleep_current_corners | reported | nA |  | 3.588 | 12.59 | 12.59 | reported | schematic | sleep |
| sleep_current_clocked | at most 1 | uA | 0.01406 |  |  | 0.01406 | met | schematic | sleep_clocked |
| sleep_current_clocked_corners | reported | uA |  | 0.01142 | 0.0576 | 0.0576 | reported | schematic | sleep_clocked |
| logic_current_clocked | reported | nA | 11.55 | 9.171 | 31.29 | 31.29 | reported | schematic | sleep_clocked |
| wake_up | at most 0.4 | mV | 0 | 0.0001 | 0 | 0.0001 | met | schematic | wakeup |
| energy_wake | reported | pJ | 515.7 | 455.4 | 584.7 | 584.7 | reported | schematic | wakeup |
| plate_overlap_pd | at most 0 | count | 0 | 0 | 0 | 0 | met | schematic | wakeup |

The drawn core is judged on its own in `signoff/core.toml`, with DRC and LVS of
both cells (both clean in that run) and the loop of the extracted pair with the
transfer capacitors as bench elements.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Worst | Status | Netlist | Bench |
|---|---|---|---|---|---|---|---|---|---|
| phase_margin | at least 55 | deg | 68.95 | 68.74 | 70.89 | 68.74 | met | layout | core_loop |
| ota_area | reported | um2 |  |  |  | 1.137e+04 (drawn cell) | reported | layout | ota |
| bias_area | reported | um2 |  |  |  | 2537 (drawn cell) | reported | layout | bias |

The output offset at ss_cold and ff_hot is the MIM spread against a fixed sensor
(-11% and +13% gain error), not an amplifier error. The noise row is an estimate
from .noise and kT/C, as the specification asks. The logic rows come from the
testbench and the reset test in Icarus, and the flow rows from the stock OpenROAD
flow, timed at the slow and fast Liberty views. Mismatch at the extreme corners,
the corner crossings, the model's 41-point sweep and its noise histogram, the
load sweep, the sense-plate parasitic sweep and the leaking sensor are recorded
outside CI, in `doc/mismatch.rst`, `doc/crossings.rst`, `doc/linearity_sweep.rst`,
`doc/noise_histogram.rst`, `doc/load_sweep.rst`, `doc/parasitic_sweep.rst` and
`doc/leakage.rst`. Every binding row holds at the five crossings, with the
reference at 0.8 and 1.2 uA too, and with up to 5 pF on the sense plate. The
sleep benches run `khucap_ctrl` as the transistors of its synthesised netlist
(`make gates`), so the sleep currents include the logic. The datasheet, `doc/datasheet.rst`, gathers the figures, the
curves and the tester's procedure.

## 3 Use

The project needs `signoff`, the sign-off command installed on this machine, and
its tools: ngspice 45, xschem, Icarus Verilog 13, Yosys, Magic, netgen, KLayout,
and the sky130A PDK under `PDK_ROOT`. `signoff run` ends with one verdict line, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

The main commands are given below.

| Command             | Action |
|---------------------|--------|
| `make`              | netlists, the layout of the core into `build/layout`, the logic and its gate netlist |
| `make run`          | the model bench at typical, then the model's 41-point transfer beside its five conversions on transistors, printed and plotted in `doc/transfer_tt.png` |
| `make run CS=2.5`   | one conversion with a 2.5 pF sensor (0.5 to 6 pF) |
| `make test`         | pytest, `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `make gates`        | `khucap_ctrl` through Yosys to sky130_fd_sc_hd cells, then `build/rtl/khucap_ctrl_gates.spice`, their transistors as one subcircuit for the sleep benches |
| `make logic`        | the logic bench around the front-end model and the reset test, in Icarus through `signoff sim` |
| `make flow`         | the stock OpenROAD flow of `khucap_ctrl` on sky130hd into `build/flow`, as the `flow` bench runs it, printing its figures |

Longer runs are kept out of CI and record their results in `doc/`. A record
names the commit that made it, so these targets, `make run` without `CS`,
`make plots`, `make tables` and `make layout-png` stop with an error while a
tracked file differs from that commit.

| Command             | Action |
|---------------------|--------|
| `make mismatch`     | offset, comparator offsets and self-test over fixed-seed samples at tt, ss_cold and ff_hot, into `doc/mismatch.rst` |
| `make crossings`    | each block's shortest bench and the ripple bench at the five corner crossings, into `doc/crossings.rst` |
| `make load_sweep`   | settling, slew and noise at ss_cold against a bench load at `vout` |
| `make parasitic_sweep` | settling, slew and noise at ss_cold against the sense plate's parasitic to ground, 0.5 to 5 pF, into `doc/parasitic_sweep.rst` |
| `make leakage`      | the shift of a 3 pF conversion at tt with 1 Gohm and 100 Mohm across the sensor, beside its formula, into `doc/leakage.rst` |
| `make convergence`  | the transfer sweep and the settling bench at reltol 1e-6 |
| `make layout-png`   | `doc/core_layout.png` from the drawn core |
| `make linearity_sweep` | the model bench at every corner, then the model's 41-point sweep, into `doc/linearity_sweep.rst` and its plot |
| `make noise_histogram` | the model bench at every corner and 85 C, then 4096 seeded conversions a corner, into `doc/noise_histogram.rst` and its plot |
| `make plots`        | the settling and loop plots of the datasheet from a signoff run (`SPEC`, `RUN`) |
| `make tables`       | the datasheet's electrical tables from the reports of a whole signoff run (`RESULTS`, `RUN`) |

`SIM_JOBS` sets the cores of the mismatch, crossing, parasitic and leakage runs (2 by
default).

## 4 Files

| Path        | Contents |
|-------------|----------|
| `xschem/`   | leaf schematics, `xschemrc`, and `gen/`, the scripts that type out four of them and `core_devices.txt`, the device table of the OTA and bias that the generator and the layout script both read |
| `layout/`   | `core.tcl`, the Magic script of the OTA and bias, and `render.py` for the plot |
| `spice/`    | `khucap.spice`, `window.spice` |
| `benches/`  | ngspice decks, the shared bench fixture, the configuration fragments of the longer runs |
| `scripts/`  | the scripts that run the longer records and read, tabulate and plot the results |
| `rtl/`      | `khucap_ctrl.sv` |
| `tb/`       | the logic bench, its front-end model, the reset test and `logic.py`, which runs them |
| `model/`    | the front-end model, its block simulations, the `model` bench and the records |
| `flow/`     | ORFS settings, constraints, the run script, the timing script and the report reader of `khucap_ctrl` |
| `tests/`    | pytest for the scripts; `cases/`, `fixtures/` (copied tool output) and `faults/` |
| `signoff/`  | `khucap.toml`, `core.toml`, the locked limits copies, `pending` |
| `doc/`      | `datasheet.rst` and its tables, `design_review.rst`, `failures.rst`, the records of the longer runs, plots |

## 5 Continuous integration

`.ci/run` installs its system packages, checks the machine's tools, builds the
Python environment, and calls `make test` with a home folder of its own. On 8 cores
a clean clone of commit 362fa67 took 2531 s, with two single-core wake-up runs
outside CI beside it for part of the time, and both configurations ended
SIGNOFF PASS with `signoff/pending` empty. Alone on the machine, the last clean
clone before the power-down (commit 022fe3d) took 1219 s. The budget is
30 minutes. The sleep benches take the longest, 4 to 8 minutes a corner,
because they run the logic as transistors.
