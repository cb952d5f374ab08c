# Magic script: the LEF abstract of gmc_integrator from the generator's GDS (make lef).
# The top cell's text labels become its ports; each port gets its direction and use.
gds read build/gds/gmc_integrator.gds
load gmc_integrator
select top cell
port makeall
foreach {name cls use} {IN input signal OUT output signal VP inout signal VN inout signal VNW inout power VSUB inout ground} {
  port $name class $cls
  port $name use $use
}
lef write build/lef/gmc_integrator.lef
quit -noprompt
