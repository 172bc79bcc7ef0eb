* Made-up kit set-up for the cache tests: source path and one OSDI binary, as the kit's own
setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )
*osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/commented.osdi'
osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/device.osdi'
