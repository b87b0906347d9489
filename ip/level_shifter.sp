* VDDD to VDDA level shifters and VDDA to VDDD down-shifter

.subckt level_shifter VDDD VDDA VSS IN OUT OUTB

* input buffer on VDDD
XM1 inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; thin oxide, sees VDDD only
XM2 inb IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1     ; twice XM1 for equal edges
XM3 inbuf inb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; as XM1
XM4 inbuf inb VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1  ; as XM2

* latch
XM5 nb inbuf VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2     ; 1.08 V of drive, 6x the latch PMOS at sf -20 C
XM6 n inb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2        ; matches XM5
XM7 nb n VDDA VDDA sg13_hv_pmos w=0.4u l=5u ng=1        ; long, loses the fight against XM5
XM8 n nb VDDA VDDA sg13_hv_pmos w=0.3u l=5u ng=1        ; narrower than XM7 so power-up cannot hang metastable
XM13 nb n VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1         ; weak keeper
XM14 n nb VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1         ; matches XM13

* The keepers hold the low node when VDDD is absent and both pull-downs are off.
* Without them that node leaks up to the output inverter's threshold and draws microamps.

* output drivers
XM9 OUT nb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1     ; 10 fF load
XM10 OUT nb VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1    ; twice XM9 for equal edges
XM11 OUTB n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1    ; as XM9
XM12 OUTB n VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1    ; as XM10

.ends level_shifter


* The phase lines use only OUTB, so this variant leaves out the OUT driver.
.subckt level_shifter_outb VDDD VDDA VSS IN OUTB

* input buffer on VDDD
XM1 inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; as in level_shifter
XM2 inb IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1     ; as in level_shifter
XM3 inbuf inb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; as in level_shifter
XM4 inbuf inb VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1  ; as in level_shifter

* latch
XM5 nb inbuf VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2     ; as in level_shifter
XM6 n inb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2        ; as in level_shifter
XM7 nb n VDDA VDDA sg13_hv_pmos w=0.4u l=5u ng=1        ; as in level_shifter
XM8 n nb VDDA VDDA sg13_hv_pmos w=0.3u l=5u ng=1        ; as in level_shifter
XM13 nb n VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1         ; as in level_shifter
XM14 n nb VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1         ; as in level_shifter

* output driver
XM11 OUTB n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1    ; as in level_shifter
XM12 OUTB n VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1    ; as in level_shifter

.ends level_shifter_outb


.subckt level_shifter_sleep VDDD VDDA VSS IN OUT OUTB

* input buffer on VDDD
XM1 inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; as in level_shifter
XM2 inb IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1     ; as in level_shifter
XM3 inbuf inb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; as in level_shifter
XM4 inbuf inb VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1  ; as in level_shifter

* latch
XM5 nb inbuf VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2     ; as in level_shifter
XM6 n inb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2        ; as in level_shifter
XM7 nb n VDDA VDDA sg13_hv_pmos w=0.3u l=5u ng=1        ; narrower than XM8, see XM8
XM8 n nb VDDA VDDA sg13_hv_pmos w=0.4u l=5u ng=1        ; wider than XM7, biases power-up to n high
XM13 nb n VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1         ; as in level_shifter
XM14 n nb VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1         ; as in level_shifter

* power-up preset
* With VDDD absent neither pull-down conducts, so these caps pick the state as VDDA ramps.
* n follows VDDA and nb stays at VSS, which rests OUT high (sleep).
XC1 n VDDA cap_cmim w=4u l=4u                           ; 25 fF, bottom plate on VDDA
XC2 nb VSS cap_cmim w=4u l=4u                           ; 25 fF, bottom plate on VSS

* output drivers
XM9 OUT nb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1     ; as in level_shifter
XM10 OUT nb VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1    ; as in level_shifter
XM11 OUTB n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1    ; as in level_shifter
XM12 OUTB n VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1    ; as in level_shifter

.ends level_shifter_sleep


* VDDA is not used inside, it keeps the pin order of the switch array
.subckt down_shifter VDDA VDDD VSS IN OUT

* thick-oxide input stage on VDDD
XM1 outb IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1    ; gate sees up to VDDA
XM2 outb IN VDDD VDDD sg13_hv_pmos w=1u l=0.45u ng=1    ; off with IN above VDDD

* output inverter
XM3 OUT outb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   ; thin oxide, sees VDDD only
XM4 OUT outb VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1   ; twice XM3 for equal edges

.ends down_shifter
