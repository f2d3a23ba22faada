* satref start-up: injector on g and a bias kick on pb until the core draws current
.subckt startup vdd vss g pb

* sense and weak pull-down
xms s g vdd vdd sg13_lv_pmos w=0.5u l=6u          ; a third of a head unit
xmpd1 s vdd k1 vss sg13_lv_nmos w=0.15u l=40u     ; four in series sink about 0.1 uA,
xmpd2 k1 vdd k2 vss sg13_lv_nmos w=0.15u l=40u    ; so the sense trips near 30% of nominal
xmpd3 k2 vdd k3 vss sg13_lv_nmos w=0.15u l=40u
xmpd4 k3 vdd vss vss sg13_lv_nmos w=0.15u l=40u

* inverter
xmph h s vdd vdd sg13_lv_pmos w=0.5u l=1u
xmnh h s vss vss sg13_lv_nmos w=0.5u l=1u

* injector and bias kick
* The kick biases the error amplifier before g falls, so its first stage
* holds o1 against the Miller capacitor and the amplifier helps the start.
* Without it o1 was driven below ground and the injector chattered for 8 us.
xmi g h vss vss sg13_lv_nmos w=0.3u l=16u        ; about 1 uA, g falls in about 1 us
xmk pb h vss vss sg13_lv_nmos w=0.3u l=16u       ; pulls pb toward its live level

cws s vss 5f
.ends startup
