* 6T bitcell
.subckt bitcell BL BLB WL VDDA VSS

* pull-down, beta 1.5 over the access device
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pull-up at the kit's minimum, for the most threshold mismatch in the power-up race. Note that
* the replica still writes at code 0 at sf_cold with it, as with any pull-up up to 0.60/0.13.
XMP1 Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2 QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* access, sets the read current
XMN3 BL WL Q VSS sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMN4 BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
.ends bitcell
