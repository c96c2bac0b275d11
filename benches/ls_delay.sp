* bedrock-rail ls_delay: level shifter delay from PD to PD_HV with VDDL at 1.62 V
.param vdd=3.3

VSUP VDD 0 {vdd}

* VDDL stays at the bottom of its range at every corner, because the 1.8 V
* input stage and the pull-downs are weakest there and set the delay.
VLOGIC VDDL 0 1.62

* PD from a small logic gate, with 1 ns edges behind 1 kohm, as one 100 ns pulse
VPD pd_src 0 PWL(0 0 200n 0 201n 1.62 300n 1.62 301n 0)
RPD pd_src PD 1k

XDUT VDDL VDD 0 PD PD_HV PDB_HV ldo_ls

* bias, soft start and clamp gates on PD_HV, bias gates on PDB_HV
CPDHV PD_HV 0 150f
CPDBHV PDB_HV 0 50f

.control
set num_threads=1
save v(pd) v(pd_hv) v(pdb_hv) v(vdd) v(vddl)
tran 10p 500n
let half_in = v(vddl)[0]/2
let half_out = v(vdd)[0]/2
meas tran pd_rise when v(pd)=$&half_in rise=1
meas tran pd_fall when v(pd)=$&half_in fall=1
meas tran out_rise when v(pd_hv)=$&half_out rise=1
meas tran out_fall when v(pd_hv)=$&half_out fall=1
meas tran outb_fall when v(pdb_hv)=$&half_out fall=1
meas tran outb_rise when v(pdb_hv)=$&half_out rise=1
let delay_entry_ns = (out_rise - pd_rise)*1e9
let delay_release_ns = (out_fall - pd_fall)*1e9
let delay_ns = max(delay_entry_ns, delay_release_ns)
let pdb_entry_ns = (outb_fall - pd_rise)*1e9
let pdb_release_ns = (outb_rise - pd_fall)*1e9
let pulse_ns = (out_fall - out_rise)*1e9
print delay_ns delay_entry_ns delay_release_ns pdb_entry_ns pdb_release_ns pulse_ns
.endc
.end
