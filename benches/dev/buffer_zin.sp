buffer differential input impedance, biased, driver at code 7
.include spice/transformer.spice
.include benches/loads/mixer_quad.spice
Vcc vcc 0 {vdd}
Iref 0 iref dc 100u
Rref iref 0 100k
Ven en_src 0 {vdd}
Ren en_src en 50
Xbias iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc 0 bias

* collectors held at vcc through chokes, driven differentially by 1 A
Xlfp vcc cp inductor l=10n f=20g q=1000
Xlfn vcc cn inductor l=10n f=20g q=1000
Iinp 0 cp dc 0 ac 0.5
Iinn 0 cn dc 0 ac 0.5 180

Xbuf cp cn dp dn vbb nbuf vcas vcc 0 buffer
Vgain gain_src 0 {vdd}
Rgain0 gain_src g0 50
Rgain1 gain_src g1 50
Rgain2 gain_src g2 50
Xdrv dp dn lop lon vlo_cm g0 g1 g2 ndrv vcc 0 driver
Xquad lop lon 0 mixer_quad
.control
set num_threads=1
op
ac lin 5 20.3e9 60.9e9
let zin = v(cp) - v(cn)
let rin = real(zin)
let xin = imag(zin)
let gain = (v(xbuf.bp) - v(xbuf.bn)) / zin
let zb = v(xbuf.bp) - v(xbuf.bn)
print frequency rin xin mag(gain) real(zb) imag(zb)
.endc
.end
