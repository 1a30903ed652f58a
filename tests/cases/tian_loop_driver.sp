* known two-pole loop, probe current injected on the driver side as in the buffer loop

g1 n1 0 x 0 1m
r1 n1 0 1meg
c1 n1 0 159.155p
g2 n2 0 n1 0 1m
r2 n2 0 1k
c2 n2 0 {c_second}
e3 o 0 n2 0 -1
.param c_second=159.155p

vprobe o x dc 0 ac 0
iprobe 0 o dc 0 ac 0

.control
alter vprobe acmag = 1
ac dec 200 10 100meg
let vd = v(o)
let id = i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 200 10 100meg
let vi = v(o)
let ii = i(vprobe)
let t = -1/(1 - 1/(2*(ac1.id*vi - ac1.vd*ii) + ac1.vd + ii))
let m_mag = db(t)
let m_ph = 180/pi*cph(t)
meas ac m_fc when m_mag=0 cross=last
meas ac m_phc find m_ph at=m_fc
let pm_driver = 180 + m_phc
echo "pm_driver = $&pm_driver"
echo "fc_driver = $&m_fc"
.endc
.end
