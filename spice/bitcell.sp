* 6T bitcell
.subckt bitcell BL BLB WL VDDA VSS

* Junction areas and perimeters are those of the drawn cell. The two halves share the source
* diffusion of each pair, and the narrow devices widen to 0.3 um at their contacts.

* pull-down, beta 1.5 over the access device
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.1095p ad=0.102p ps=1.03u pd=1.28u
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.1095p ad=0.102p ps=1.03u pd=1.28u

* pull-up at the kit's minimum, for the most threshold mismatch in the power-up race. Note that
* the replica still writes at code 0 at sf_cold with it, as with any pull-up up to 0.60/0.13.
XMP1 Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.108p ad=0.1005p ps=1.09u pd=1.34u
XMP2 QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.108p ad=0.1005p ps=1.09u pd=1.34u

* access, sets the read current
XMN3 BL WL Q VSS sg13_lv_nmos w=0.20u l=0.13u as=0.104p ad=0.104p ps=1.34u pd=1.34u
XMN4 BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u as=0.104p ad=0.104p ps=1.34u pd=1.34u
.ends bitcell
