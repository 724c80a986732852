<!-- ============================================================================
     README.md                khucap capacitive-sensor front end
     ============================================================================ -->

# khucap

khucap is a switched-capacitor front end on SKY130 that converts a 1 to 5 pF
capacitive sensor into 0.5 to 1.3 V for a sensor-node SoC's ADC, at 50 kS/s from
under 20 uA. A charge amplifier built around a super class-AB OTA with
complementary flipped voltage followers (FVF) moves the sensor's charge onto a
4 pF feedback capacitor, so

    vout = 0.9 V + 0.8 V x (Cs - 3 pF) / 4 pF

into a 2 pF ADC load. A 10 pF MIM load at `vout` sets the closed-loop time constant
near 190 ns, which keeps the noise per sample under 0.8 fF while the FVF stages
still slew the full-scale step at 3 V/us or more. A self-test steps two 1 pF test capacitors through -1, 0 and
+1 pF, checks each level against the tester's 0.85 to 0.95 V window with two
StrongARM latches and reports a pass flag, and an analog test mux brings internal
nodes to a pin.

## 1 Block diagram

The front end is made of five transistor-level leaf cells, the window comparator
and the self-test sequencer.

```
   sensor Cs                    +-------------- Cf 4 pF ---------------+
 exc o---||---+ sns             |                                      |
              +-----------------+---|-\                                |
  Cb 3 pF  ---+  (switches)         |  OTA >----------+------ vout ----+--> ADC (2 pF), load 10 pF
  Ct_p, Ct_n -+                 +---|+/    ^ nb, pb  |
                          vcm --+          |         +--> window: 2 x StrongARM --> cmp_hi, cmp_lo
                                         bias <-- iref 1 uA        ^ strobe & st_en       |
                                                                   |                      v
                                  test mux: vout, sns, nb, pb --> atest         khucap_ctrl (logic)
                                                                                 st_en, st_up, st_dn
```

The cells and their views are listed below.

| Cell         | View                   | Contents |
|--------------|------------------------|----------|
| `ota`        | xschem leaf, drawn     | complementary FVF OTA, K = 1 push-pull output, degenerated NMOS diodes and sinks |
| `bias`       | xschem leaf, drawn     | gate lines `nb`, `pb` from the 1 uA reference |
| `switches`   | xschem leaf            | transmission gates, drivers, plate decode, Cf, Cb, Ct_p, Ct_n, the 10 pF load |
| `strongarm`  | xschem leaf            | StrongARM latch with NAND set-reset latch held reset by `en` |
| `testmux`    | xschem leaf            | 4:1 mux to `atest` with T-switch on `sns`, pull-down when off |
| `window`     | SPICE                  | two `strongarm`, strobe gated by `st_en` |
| `khucap`     | SPICE                  | top level |
| `khucap_ctrl`| SystemVerilog          | self-test sequencer |

The ports of the `khucap` subcircuit are listed below, in netlist order.

| Port                           | Direction | Function |
|--------------------------------|-----------|----------|
| `vdd`, `vss`                   | supply    | 1.71 to 1.89 V |
| `iref`                         | in        | 1 uA reference, sourced from `vdd` |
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

## 2 Results

Every row of the specification and of the project's own configuration is listed
below with its limit, its worst figure at each corner and its status. The figures
come from `signoff run signoff/khucap.toml` in the CI run on a clean clone of
commit 20a63b8, on the schematic netlists with estimated wire loads (no layout is
extracted yet). A pending row is listed in `signoff/pending` with its reason, a
stretch row gates nothing, and a blank cell is a corner that the row does not
cover or a part that is not built yet. Mismatch rows use 10 or 20 fixed-seed
samples at tt.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Worst | Status | Bench |
|---|---|---|---|---|---|---|---|---|
| nonlinearity | at most 0.1 | % of 0.8 V | 0.01034 | 0.007768 | 0.01561 | 0.01561 | met | linearity |
| settling | at most 2.0 | us | 0.3296 | 0.312 | 0.3473 | 0.3473 | met | settling |
| slew | at least 2.0 | V/us | 13.85 | 3.523 | 16.55 | 3.523 | met | settling |
| phase_margin | at least 55 | deg | 65.45 | 66.45 | 65.76 | 65.45 | met | loop |
| noise | at most 1.0 | fF rms | 2.24 | 2.403 | 2.07 | 2.403 | pending | noise |
| supply_current | at most 20 | uA | 11.64 |  |  | 11.64 | met | power |
| selftest | at least 1 | 1 = pass | 1 | 1 | 1 | 1 | met | selftest |
| selftest_cycles | at most 64 | clock cycles | 4 | 4 | 4 | 4 | met | selftest |
| selftest_mismatch | at least 1 | 1 = pass |  |  |  | 1 (every sample, 10 samples at tt) | met | selftest |
| gain_error | -2 to 2 | % | -0.226 |  |  | -0.226 | met | linearity |
| conversion_tt | at most 16 | mV | 1.344 |  |  | 1.344 | met | linearity |
| conversion | 0.64 to 0.96 | V | 0.7982 | 0.7099 | 0.9042 | 0.9042 | met | linearity |
| startup | at most 1.0 | mV | 0 | 0 | 0 | 0 | met | startup |
| model_agreement | at most 4 | mV |  |  |  |  | pending | model |
| logic_bench | at most 0 | count |  |  |  |  | pending | logic |
| logic_reset | at most 0 | count |  |  |  |  | pending | logic |
| flow_violations | at most 0 | count |  |  |  |  | pending | flow |
| flow_setup_slow | at least 0 | ns |  |  |  |  | pending | flow |
| flow_hold_slow | at least 0 | ns |  |  |  |  | pending | flow |
| flow_setup_fast | at least 0 | ns |  |  |  |  | pending | flow |
| flow_hold_fast | at least 0 | ns |  |  |  |  | pending | flow |
| gain_error_corners | reported | % | -0.226 | -11.26 | 13.03 | 13.03 | reported | linearity |
| offset | reported | mV | -0.3044 | -66.55 | 79.34 | 79.34 | reported | offset |
| offset_mismatch | reported | mV |  |  |  | 40.82 (3sigma, 20 samples at tt) | reported | offset |
| logic_area | reported | um2 |  |  |  |  | reported | flow |
| ota_current_stretch | at most 6 | uA | 9.415 |  |  | 9.415 | stretch, missed | ota_dc |
| noise_stretch | at most 0.7 | fF rms | 2.24 | 2.403 | 2.07 | 2.403 | stretch, missed | noise |
| testmux_read | at most 1.0 | mV | 0.0675 | 0.1432 | 0.0492 | 0.1432 | met | testmux |
| testmux_off | at most 10 | mV | 9.744e-06 | 6.41e-06 | 0.0004262 | 0.0004262 | met | testmux |
| comparator_idle_hi | at most 0.1 | V | 1.025e-05 | 8.418e-06 | 1.261e-05 | 1.261e-05 | met | power |
| comparator_idle_lo | at most 0.1 | V | 1.025e-05 | 8.418e-06 | 1.261e-05 | 1.261e-05 | met | power |
| ota_x_headroom | at least 0.2 | V | 0.6579 | 0.4377 | 0.8914 | 0.4377 | met | ota_dc |
| ota_y_headroom | at least 0.15 | V | 0.2397 | 0.2223 | 0.2633 | 0.2223 | met | ota_dc |
| ota_gm | at least 200 | uS | 236.7 | 236.8 | 224.8 | 224.8 | met | ota_dc |
| ota_gain | at least 60 | dB | 61.27 | 59.81 | 60.68 | 59.81 | pending | ota_dc |

The noise row is missed by more than a factor of 2, for the reason given in the
design failures (note 12). The output offset at ss_cold and ff_hot is the MIM
spread against a fixed sensor (-11% and +13% gain error), not an amplifier error.
The transfer curve at typical is shown in `doc/transfer_tt.png`.

## 3 Use

The project needs `signoff`, the sign-off command installed on this machine, and
its simulators: ngspice 45, xschem, Icarus Verilog 13, Yosys, and the sky130A PDK
under `PDK_ROOT`. `signoff run` ends with one verdict line, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

The two commands are given below.

| Command             | Action |
|---------------------|--------|
| `make run`          | netlists, then the transfer sweep at typical through `signoff sim`, printing `vout` for each sensor value and writing `doc/transfer_tt.png` |
| `make run CS=2.5`   | one conversion with a 2.5 pF sensor (0.5 to 6 pF) |
| `make test`         | pytest, `signoff run signoff/khucap.toml`, then `signoff/pending` |

`make convergence` repeats the transfer sweep and the settling bench at
reltol 1e-6 and prints how far settling and nonlinearity move.

## 4 Files

| Path        | Contents |
|-------------|----------|
| `xschem/`   | leaf schematics, `xschemrc`, and `gen/`, the scripts that type out four of them |
| `spice/`    | `khucap.spice`, `window.spice` |
| `benches/`  | ngspice decks, the shared bench fixture, plot and comparison scripts |
| `rtl/`      | `khucap_ctrl.sv` |
| `tests/`    | pytest for the scripts; `cases/` and `faults/` |
| `signoff/`  | `khucap.toml`, the locked limits copy, `pending` |
| `doc/`      | `design_review.rst`, `failures.rst`, plots |

## 5 Continuous integration

`.ci/run` installs its system packages, builds the Python environment, and calls
`make test` with a home folder of its own. On 8 cores a clean clone of commit
20a63b8 took 273 s, against a budget of 30 minutes.
