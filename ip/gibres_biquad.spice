* ----------------------------------------------------------------------------
* gibres_biquad.spice  MIM capacitor network of the MFB biquad
* ----------------------------------------------------------------------------

.subckt gibres_biquad xp xn vip vin outp outn

* --------------------------------------------------------------------------
* Feedback capacitors C_F
* --------------------------------------------------------------------------
* Five 1.44 pF units per side. The bottom plate (c1) faces the op-amp output
* so that its substrate parasitic loads a driven node, not the virtual ground.
xcfp1  vip  outn  sky130_fd_pr__cap_mim_m3_1  w=26.61  l=26.61
xcfp2  vip  outn  sky130_fd_pr__cap_mim_m3_1  w=26.61  l=26.61
xcfp3  vip  outn  sky130_fd_pr__cap_mim_m3_1  w=26.61  l=26.61
xcfp4  vip  outn  sky130_fd_pr__cap_mim_m3_1  w=26.61  l=26.61
xcfp5  vip  outn  sky130_fd_pr__cap_mim_m3_1  w=26.61  l=26.61

xcfn1  vin  outp  sky130_fd_pr__cap_mim_m3_1  w=26.61  l=26.61
xcfn2  vin  outp  sky130_fd_pr__cap_mim_m3_1  w=26.61  l=26.61
xcfn3  vin  outp  sky130_fd_pr__cap_mim_m3_1  w=26.61  l=26.61
xcfn4  vin  outp  sky130_fd_pr__cap_mim_m3_1  w=26.61  l=26.61
xcfn5  vin  outp  sky130_fd_pr__cap_mim_m3_1  w=26.61  l=26.61

* --------------------------------------------------------------------------
* Floating capacitor C_X
* --------------------------------------------------------------------------
* Two anti-parallel halves of five 1.62 pF units, so xp and xn each carry
* half of the top plates and half of the bottom plates.
xcxa1  xp  xn  sky130_fd_pr__cap_mim_m3_1  w=28.25  l=28.25
xcxa2  xp  xn  sky130_fd_pr__cap_mim_m3_1  w=28.25  l=28.25
xcxa3  xp  xn  sky130_fd_pr__cap_mim_m3_1  w=28.25  l=28.25
xcxa4  xp  xn  sky130_fd_pr__cap_mim_m3_1  w=28.25  l=28.25
xcxa5  xp  xn  sky130_fd_pr__cap_mim_m3_1  w=28.25  l=28.25

xcxb1  xn  xp  sky130_fd_pr__cap_mim_m3_1  w=28.25  l=28.25
xcxb2  xn  xp  sky130_fd_pr__cap_mim_m3_1  w=28.25  l=28.25
xcxb3  xn  xp  sky130_fd_pr__cap_mim_m3_1  w=28.25  l=28.25
xcxb4  xn  xp  sky130_fd_pr__cap_mim_m3_1  w=28.25  l=28.25
xcxb5  xn  xp  sky130_fd_pr__cap_mim_m3_1  w=28.25  l=28.25

.ends gibres_biquad
