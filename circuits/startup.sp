* satref start-up: injector on g and a bias kick on pb until the core draws current
.subckt startup vdd vss g pb

* sense and weak pull-down
xms s g vdd vdd sg13_lv_pmos w=0.5u l=6u          ; a third of a head unit
xmpd1 s vdd k1 vss sg13_lv_nmos w=0.15u l=40u     ; four in series sink about 0.1 uA,
xmpd2 k1 vdd k2 vss sg13_lv_nmos w=0.15u l=40u    ; so the sense trips near 30% of nominal
xmpd3 k2 vdd k3 vss sg13_lv_nmos w=0.15u l=40u
xmpd4 k3 vdd vss vss sg13_lv_nmos w=0.15u l=40u

* hysteresis
* Once released, the hold device adds to the sense current, so the loop's
* first undershoot of the head current cannot fire the injector again. It
* stays well below the pull-down, so a core that dies still fires it.
xmhold s h vdd vdd sg13_lv_pmos w=0.15u l=120u   ; about a third of the pull-down

* inverter
* While the core's own loop takes over, the injector, g, the sense and the
* inverter form a loop that holds g near the trip level. The Miller capacitor
* makes h its dominant pole, so h moves smoothly instead of ringing or chattering.
xmph h s vdd vdd sg13_lv_pmos w=0.5u l=1u
xmnh h s vss vss sg13_lv_nmos w=0.5u l=1u
xch h s cap_cmim w=3.6u l=3.6u                   ; 20 fF, twice the 10 fF that already stopped the ring at slow_hot, -20 C

* injector and bias kick
* The kick biases the error amplifier through pb before g falls, so its first
* stage holds o1 against the Miller capacitor. It is a quarter of the injector,
* because the pb diode mirrors it 2:1 into the amplifier's load on g and the
* injector must still pull g down.
xmi g h vss vss sg13_lv_nmos w=0.3u l=16u        ; 1 to 3 uA, g falls in about 1 us
xmk pb h vss vss sg13_lv_nmos w=0.3u l=64u       ; a quarter of the injector

cws s vss 5f
.ends startup
