* bedrock-rail loop: Middlebrook double injection at FB, loop closed, 0, 0.5 and 8 mA
.include ../spice/ldo_top.spice
.param vdd=3.3 vddl=1.8

VSUP vsup 0 {vdd}
RSUP vsup VDD 1
VLOGIC VDDL 0 {vddl}
VREFSRC vref_src 0 1.2
RREF vref_src VREF 10k

VPD pd_src 0 0
RPD pd_src PD 100
VCLK clk_src 0 0
RCLK clk_src CLK 50

* The divider drives FB and the error amplifier reads FB_EA. VINJ carries
* the voltage injection and IINJ the current injection into FB.
* the VREF pin's mode: REF_SEL, REF_FAST and TRIM low
XDUT VDD 0 VDDL VREF OUT PD CLK PGOOD FB FB_EA 0 0 0 0 0 0 0 ldo_core
VINJ FB_EA FB dc 0 ac 1
IINJ 0 FB dc 0 ac 0

* The bias reference also has a DC solution with no current, so the
* operating-point search starts from a running reference.
.nodeset v(xdut.xbias.nb)=1.0 v(xdut.vbp)=2.1

CLNA OUT 0 20p
ILNA OUT 0 0
CPG PGOOD 0 20f

.control
set loads = ( 0 0.5m 8m )
let pm_all = vector(3)
let gm_all = vector(3)
let fc_all = vector(3)
let k = 0
foreach load $loads
  alter @ilna[dc] = $load

  * voltage injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1k 1g
  set first = $curplot
  let tv = -v(fb)/v(fb_ea)

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1k 1g
  let ix = -i(vinj)
  let ti = (1 - ix)/ix

  let tv = {$first}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=1
  meas ac phase_at_fc find tph at=$&fc
  let above = real(frequency) gt fc
  let lagging = tph le -180
  let margin_db = -tdb
  let gm_points = above*lagging*margin_db + (1 - above*lagging)*1000
  let gm_last = above*(-tdb) + (1 - above)*1000
  let gm = vecmin(gm_points)
  if gm ge 1000
    let gm = vecmin(gm_last)
  end
  let pm_all[k] = 180 + phase_at_fc
  let gm_all[k] = gm
  let fc_all[k] = fc
  wrdata loop_{$load}.csv tdb tph
  let k = k + 1
end
let pm_0ma = pm_all[0]
let pm_0p5ma = pm_all[1]
let pm_8ma = pm_all[2]
let gm_0ma = gm_all[0]
let gm_0p5ma = gm_all[1]
let gm_8ma = gm_all[2]
let fc_0ma_mhz = fc_all[0]/1e6
let fc_0p5ma_mhz = fc_all[1]/1e6
let fc_8ma_mhz = fc_all[2]/1e6
print pm_0ma
print pm_0p5ma
print pm_8ma
print gm_0ma
print gm_0p5ma
print gm_8ma
print fc_0ma_mhz
print fc_0p5ma_mhz
print fc_8ma_mhz
let phase_margin = vecmin(pm_all)
let gain_margin = vecmin(gm_all)
let crossover_mhz = vecmin(fc_all)/1e6
print phase_margin
print gain_margin
print crossover_mhz
.endc
.end
