injection plate settling against the width of its pmos driver
.lib cornerMOSlv.lib MOS_CORNER
.lib cornerCAP.lib CAP_CORNER
.temp TEMPERATURE
.param vdd=SUPPLY fingers=8 wpull={fingers*2u} vcal=1.0

vsupply vdd 0 {vdd}
vcal_source vcal_source 0 {vcal}
rcal vcal_source vcal 100

* inj falls at 10 ns (plate to vcal) and rises at 1 us (plate to ground)
vinj inj_source 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 1u 0 1.0002u {vdd})
rinj inj_source inj 50

xpull plate inj vcal vdd sg13_lv_pmos w={wpull} l=0.13u ng={fingers}
xpush plate inj 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xcinj top plate cap_cmim w=3.6u l=3.6u
cdetector top 0 2p

.control
set noaskquit
set num_threads=1
foreach fingers 1 2 4 8 16
  foreach level 0.5 1.0
    let level99 = 0.99 * $level
    let level01 = 0.01 * $level
    alterparam fingers = $fingers
    alterparam vcal = $level
    reset
    tran 5p 1.05u
    meas tran rise_at when v(inj)=HALF_SUPPLY fall=1
    meas tran rise_done when v(plate)=$&level99 rise=1
    meas tran fall_at when v(inj)=HALF_SUPPLY rise=1
    meas tran fall_done when v(plate)=$&level01 fall=1 from=1u
    let rise_ns = (rise_done - rise_at) * 1e9
    let fall_ns = (fall_done - fall_at) * 1e9
    echo "delay $fingers $level $&rise_ns $&fall_ns"
    destroy all
  end
end
quit
.endc

.end
