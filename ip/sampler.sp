* transmission gate, lvt because a regular pair is nearly off at mid-rail at ss
.subckt sampler_tg a b gate gateb vdda vss wn=1 wp=2
xn a gate b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp a gateb b vdda sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends sampler_tg

.subckt sampler vdda vss vs vref vcm sump sumn outp outn p1 p1b p1d p1db p2 p2b p2d p2db fb1 fb1b fb2 fb2b rsti rstib

* top plates
* each top-plate device leaves about half its channel charge on the integrator, so its threshold
* mismatch sets an offset per die. The vcm switches are minimum size. On the summing side the pmos
* is the only device that conducts at vcm at ss, and its width is set by phase-2 settling.
xtop_p_cm top_p vcm p1 p1b vdda vss sampler_tg wn=0.42 wp=0.42              $ minimum, injection mismatch
xtop_p_sum top_p sump p2 p2b vdda vss sampler_tg wn=0.42 wp=2               $ pmos for ss settling
xtop_n_cm top_n vcm p1 p1b vdda vss sampler_tg wn=0.42 wp=0.42              $ minimum, injection mismatch
xtop_n_sum top_n sumn p2 p2b vdda vss sampler_tg wn=0.42 wp=2               $ pmos for ss settling

* input arrays
xin_p_vs input_p vs p1d p1db vdda vss sampler_tg
xin_p_vss input_p vss p2d p2db vdda vss sampler_tg
xin_n_vss input_n vss p1d p1db vdda vss sampler_tg
xin_n_vs input_n vs p2d p2db vdda vss sampler_tg
xcin_p1 top_p input_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcin_p2 top_p input_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcin_p3 top_p input_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcin_n1 top_n input_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcin_n2 top_n input_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcin_n3 top_n input_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

* feedback arrays, p side
xfive_p_vss five_p vss fb1 fb1b vdda vss sampler_tg
xfive_p_ref five_p vref fb2 fb2b vdda vss sampler_tg
xfour_p_ref four_p vref fb1 fb1b vdda vss sampler_tg
xfour_p_vss four_p vss fb2 fb2b vdda vss sampler_tg
xc5_p1 top_p five_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc5_p2 top_p five_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc5_p3 top_p five_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc5_p4 top_p five_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc5_p5 top_p five_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc4_p1 top_p four_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc4_p2 top_p four_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc4_p3 top_p four_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc4_p4 top_p four_p sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

* feedback arrays, n side
xfive_n_ref five_n vref fb1 fb1b vdda vss sampler_tg
xfive_n_vss five_n vss fb2 fb2b vdda vss sampler_tg
xfour_n_vss four_n vss fb1 fb1b vdda vss sampler_tg
xfour_n_ref four_n vref fb2 fb2b vdda vss sampler_tg
xc5_n1 top_n five_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc5_n2 top_n five_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc5_n3 top_n five_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc5_n4 top_n five_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc5_n5 top_n five_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc4_n1 top_n four_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc4_n2 top_n four_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc4_n3 top_n four_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xc4_n4 top_n four_n sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

* integrating capacitors and their reset
xreset_p sump outn rsti rstib vdda vss sampler_tg
xreset_n sumn outp rsti rstib vdda vss sampler_tg
xcint_p1 sump outn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcint_p2 sump outn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcint_p3 sump outn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcint_p4 sump outn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcint_p5 sump outn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcint_p6 sump outn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcint_p7 sump outn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcint_p8 sump outn sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcint_n1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcint_n2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcint_n3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcint_n4 sumn outp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcint_n5 sumn outp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcint_n6 sumn outp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcint_n7 sumn outp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcint_n8 sumn outp sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

.ends sampler
