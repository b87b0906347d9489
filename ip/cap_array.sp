* gadwall-ramp capacitor array: Cs and the 32 units of Cf
.subckt cap_array CS_TOP CS_BOT VG INT VSS

* sampling capacitor
XCS CS_TOP CS_BOT cap_cmim w=12.86u l=12.86u  ; 250 fF unit, 1.5 fF/um2 plus edge

* feedback capacitor, 32 units with top plates on the virtual ground
XCF00 VG INT cap_cmim w=12.86u l=12.86u  ; same unit as Cs so the ratio tracks
XCF01 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF02 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF03 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF04 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF05 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF06 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF07 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF08 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF09 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF10 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF11 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF12 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF13 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF14 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF15 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF16 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF17 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF18 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF19 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF20 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF21 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF22 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF23 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF24 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF25 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF26 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF27 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF28 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF29 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF30 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00
XCF31 VG INT cap_cmim w=12.86u l=12.86u  ; as XCF00

.ends cap_array
