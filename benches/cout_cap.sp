* bedrock-rail cout_cap: output capacitor at 1 MHz, OUT at 1.5 V
.param vdd=3.3 vddl=1.8

VOUT OUT 0 dc 1.5 ac 1
XCOUT OUT 0 ldo_cout

* The extracted cell has no resistance and the MIM model none either, so
* only the capacitance is printed.
.control
ac lin 1 1meg 1meg
let admittance = -i(vout)/v(out)
let cout_pf = imag(admittance)/(2*pi*1e6)*1e12
print cout_pf
.endc
.end
