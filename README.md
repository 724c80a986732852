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

into a 2 pF ADC load. A self-test steps two 1 pF test capacitors through -1, 0 and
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
  Cb 3 pF  ---+  (switches)         |  OTA >----------+------ vout ----+--> ADC (2 pF)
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
| `ota`        | xschem leaf            | complementary FVF OTA, K = 2 push-pull output |
| `bias`       | xschem leaf            | gate lines `nb`, `pb` from the 1 uA reference |
| `switches`   | xschem leaf            | transmission gates, drivers, plate decode, Cf, Cb, Ct_p, Ct_n |
| `strongarm`  | xschem leaf            | StrongARM latch with NAND set-reset latch held reset by `en` |
| `testmux`    | xschem leaf            | 4:1 mux to `atest` with T-switch on `sns`, pull-down when off |
| `window`     | SPICE                  | two `strongarm`, strobe gated by `st_en` |
| `khucap`     | SPICE                  | top level |
| `khucap_ctrl`| SystemVerilog          | self-test sequencer |

## 2 Results

RESULTS_TABLE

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

CI_TIME
