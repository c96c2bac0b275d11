* bedrock-rail div_ratio: feedback and power-good ratios of the divider at OUT = 1.5 V

VOUT OUT 0 1.5
XDIV OUT PGTAP FB 0 ldo_div

* error amplifier and comparator gates
CFB FB 0 30f
CPG PGTAP 0 30f

.control
set num_threads=1
op
let fb_ratio = v(fb)/v(out)
let pg_ratio = v(pgtap)/v(out)
print fb_ratio pg_ratio
.endc
.end
