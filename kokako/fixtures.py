"""Bench parts that bias and load the oscillator core, shared by the tune bench and the tank check."""


def bias(vdd):
    """The bias network from the bench reference, enabled."""
    return f"""Iref 0 iref dc 100u
Rref iref 0 100k
Ven en_src 0 {vdd}
Ren en_src en 50
Xbias iref en ntail nbuf ndrv ndet vbb vcas vdb vref vlo_cm vcc 0 bias"""


def collector_load(vdd):
    """The buffer on the collectors, the driver at gain code 7 and the mixer quad."""
    return f"""Xbuf cp cn dp dn vbb nbuf vcas vcc 0 buffer
Vgain gain_src 0 {vdd}
Rgain0 gain_src g0 50
Rgain1 gain_src g1 50
Rgain2 gain_src g2 50
Xdrv dp dn lop lon vlo_cm g0 g1 g2 ndrv vcc 0 driver
Xquad lop lon 0 mixer_quad"""
