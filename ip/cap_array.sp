* gadwall-ramp capacitor array: Cs and the 32 units of Cf
.subckt cap_array CS_TOP CS_BOT VG INT VSS

* sampling capacitor
XCS CS_TOP CS_BOT cap_cmim w=12.86u l=12.86u  ; 250 fF unit, 1.5 fF/um2 plus edge

* feedback capacitor, 32 units with top plates on the virtual ground
XCF00 VG INT cap_cmim w=12.86u l=12.86u  ; same unit as Cs so the ratio tracks
XCF01 VG INT cap_cmim w=12.86u l=12.86u
XCF02 VG INT cap_cmim w=12.86u l=12.86u
XCF03 VG INT cap_cmim w=12.86u l=12.86u
XCF04 VG INT cap_cmim w=12.86u l=12.86u
XCF05 VG INT cap_cmim w=12.86u l=12.86u
XCF06 VG INT cap_cmim w=12.86u l=12.86u
XCF07 VG INT cap_cmim w=12.86u l=12.86u
XCF08 VG INT cap_cmim w=12.86u l=12.86u
XCF09 VG INT cap_cmim w=12.86u l=12.86u
XCF10 VG INT cap_cmim w=12.86u l=12.86u
XCF11 VG INT cap_cmim w=12.86u l=12.86u
XCF12 VG INT cap_cmim w=12.86u l=12.86u
XCF13 VG INT cap_cmim w=12.86u l=12.86u
XCF14 VG INT cap_cmim w=12.86u l=12.86u
XCF15 VG INT cap_cmim w=12.86u l=12.86u
XCF16 VG INT cap_cmim w=12.86u l=12.86u
XCF17 VG INT cap_cmim w=12.86u l=12.86u
XCF18 VG INT cap_cmim w=12.86u l=12.86u
XCF19 VG INT cap_cmim w=12.86u l=12.86u
XCF20 VG INT cap_cmim w=12.86u l=12.86u
XCF21 VG INT cap_cmim w=12.86u l=12.86u
XCF22 VG INT cap_cmim w=12.86u l=12.86u
XCF23 VG INT cap_cmim w=12.86u l=12.86u
XCF24 VG INT cap_cmim w=12.86u l=12.86u
XCF25 VG INT cap_cmim w=12.86u l=12.86u
XCF26 VG INT cap_cmim w=12.86u l=12.86u
XCF27 VG INT cap_cmim w=12.86u l=12.86u
XCF28 VG INT cap_cmim w=12.86u l=12.86u
XCF29 VG INT cap_cmim w=12.86u l=12.86u
XCF30 VG INT cap_cmim w=12.86u l=12.86u
XCF31 VG INT cap_cmim w=12.86u l=12.86u

* Bottom plates (Metal5) to substrate, estimated until the array is drawn: 165 um2 of
* plate at about 0.02 fF/um2 plus 51 um of edge at about 0.03 fF/um, so 5 fF a unit.
CBOT_CS CS_BOT VSS 5f
CBOT_CF INT VSS 160f

* top plate wiring, estimated
CTOP_CS CS_TOP VSS 2f
CTOP_CF VG VSS 6f
.ends cap_array
