gm/id and noise of sg13_lv_pmos at vsd 0.4 v
.lib cornerMOSlv.lib mos_tt

.param wch=20u lch=0.13u
* source and well on ground, the gate and drain below it
vd d 0 -0.4
vg g 0 -0.5 ac 1
hsense sense 0 vd 1
x1 d g 0 0 sg13_lv_pmos w={wch} l={lch} ng=4

.control
set noaskquit
set num_threads=1
foreach len 0.13u 0.3u 0.5u 1u 2u
  alterparam lch=$len
  reset
  foreach vgs 0.100 0.125 0.150 0.175 0.200 0.225 0.250 0.275 0.300 0.325 0.350 0.375 0.400 0.425 0.450 0.475 0.500 0.525 0.550 0.575 0.600 0.625 0.650 0.675 0.700 0.725 0.750 0.775 0.800 0.825 0.850 0.875 0.900 0.925 0.950 0.975 1.000
    alter vg dc = -$vgs
    op
    let id = i(vd)
    let gm = @n.x1.nsg13_lv_pmos[gm]
    let gmb = @n.x1.nsg13_lv_pmos[gmb]
    let gds = @n.x1.nsg13_lv_pmos[gds]
    let cgs = @n.x1.nsg13_lv_pmos[cgs] + @n.x1.nsg13_lv_pmos[cgsol]
    let cgd = @n.x1.nsg13_lv_pmos[cgd] + @n.x1.nsg13_lv_pmos[cgdol]
    let cgb = @n.x1.nsg13_lv_pmos[cgb]
    let vth = @n.x1.nsg13_lv_pmos[vth]
    * lp_cox is per finger
    let cox = 4 * @n.x1.nsg13_lv_pmos[lp_cox]
    echo "op $len $vgs $&id $&gm $&gmb $&gds $&cgs $&cgd $&cgb $&vth $&cox"
    noise v(sense) vg lin 2 1e3 1e9
    setplot noise1
    let s_low = onoise_spectrum[0]^2
    let s_high = onoise_spectrum[1]^2
    echo "noise $len $vgs $&s_low $&s_high"
    destroy all
  end
end
quit
.endc

.end
