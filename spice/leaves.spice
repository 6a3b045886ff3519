* =============================================================================
* leaves.spice    Leaf cells netlisted from the xschem schematics
* =============================================================================
* make netlist writes these files; signoff replaces them with its own copies.
.include ../build/xschem/esd_pad.spice
.include ../build/xschem/dicke_sw.spice
.include ../build/xschem/ref_trim.spice
.include ../build/xschem/lna_pair.spice
.include ../build/xschem/lna_casc.spice
.include ../build/xschem/out_buf.spice
.include ../build/xschem/mode_ctl.spice
.include ../build/xschem/noise_inj.spice
.include ../build/xschem/esd_ext.spice
.include ../build/xschem/ext_sw.spice
.include ../build/xschem/tsense.spice
