* ------------------------------------------------------------------------------
* khucap.spice               khucap front end, top level
* ------------------------------------------------------------------------------

.subckt khucap vdd vss iref vcm vrst vexc exc sns vout ph1 ph1e ph2 strobe
+ vthl vthh st_en st_up st_dn cmp_hi cmp_lo tsel0 tsel1 ten atest pd

* bias and charge amplifier
xbias   vdd vss iref nb pb pd pd_n bias
xota    vdd vss vcm sns vout nb pb vw pd pd_n ota

* switch network and capacitors
xsw     vdd vss ph1 ph1e ph2 st_en st_up st_dn vcm vrst vexc exc sns vout vw pd switches

* self-test comparator and analog test pin
xwin    vdd vss vout vthh vthl strobe st_en cmp_hi cmp_lo pd window
xmux    vdd vss vout sns nb pb vcm tsel0 tsel1 ten atest pd testmux

.ends khucap
