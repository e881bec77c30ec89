* CIRCUIT
.include $ROOT/tests/cases/probe_load.spice
Vcc vcc 0 {vdd}
Xtop vcc 0 top
Xload lo 0 load

.control
save v(lo) $VCE_NODES
tran 1p 1n
$VCE_LETS
wrdata probe.txt lo $VCE_NAMES
.endc
.end
