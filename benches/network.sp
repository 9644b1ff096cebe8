network: pad protection, L_N and pad estimate between 50 ohm ports
.include ../spice/pa_driver.sp

* SUPPLY
Vsup vsrc 0 {vdd}
Rsup vsrc vs1 0.2
Lsup vs1 vcc 0.5n

* NETWORK
xnet pad vcc 0 pad_network

* PORTS
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cblk1 p1 pad 100p
Cblk2 pad p2 100p
Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
set num_threads=1
op
let pad_bias = v(pad)
echo "pad_bias_v = $&pad_bias"
sp lin 239 1e9 120e9
wrs2p network.s2p
.endc
.end
