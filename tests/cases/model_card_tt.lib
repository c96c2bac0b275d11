* ldo_model card fitted at tt on the schematic
.model ldo_fit ldo_model (c_do=2.64215e-13 c_ea=2.88111e-12 c_ea_vdd=3.66109e-14 c_fb=3.78508e-13 c_ff=9.86691e-12 c_gate=1.19321e-13 c_gd=5.85638e-13 c_gs=2.27111e-12 c_out=5.06017e-12 c_pu_vdd=1.86157e-13 c_ss=3.1977e-12 c_vref=7.7337e-13 g_clamp=0.000119442 g_discharge=0.000981967 g_ea_vdd=5.2816e-09 g_gate=1.16029e-05 g_pu_vdd=6.28421e-06 g_reset=0.00343598 gm_ea=7.04273e-05 go_ea=1.88964e-07 i_pu=2.86127e-05 i_ss=2.05724e-06 i_tail=1.14802e-05 k_f=0.00182358 k_p=0.243006 lambda_p=0.293513 n_p=2.08937 pg_ratio=0.842105 r_bot=19003.6 r_top=4750.9 tau_2=1.52216e-08 v_gate0=2.40569 v_knee=0.160285 v_lead=0.088342 vdd0=3.292 vddl=1.8 vds0_p=1.792 vt_f=0.827679 vt_p=0.725104 w_lead=0.122611)
