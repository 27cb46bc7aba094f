* saturation current of one um of each thick-oxide device and of the series stacks of hvxor2 at 3.3 V, typical models, 27 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
vdn dn 0 3.3
vgn gn 0 3.3
vsn sn 0 0
vdp dp 0 0
vgp gp 0 0
vsp sp 0 3.3
xn dn gn sn sn sg13_hv_nmos w=1u l=0.45u
xp dp gp sp sp sg13_hv_pmos w=1u l=0.4u
* the series stacks of hvxor2
vdn2 dn2 0 3.3
xn1 dn2 gn mn sn sg13_hv_nmos w=1u l=0.45u
xn2 mn gn sn sn sg13_hv_nmos w=1u l=0.45u
vdp2 dp2 0 0
xp1 dp2 gp mp sp sg13_hv_pmos w=2u l=0.4u
xp2 mp gp sp sp sg13_hv_pmos w=2u l=0.4u
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
op
print -i(vdn)
print i(vdp)
print -i(vdn2)
print i(vdp2)
.endc
.end
