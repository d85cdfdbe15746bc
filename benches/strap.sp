* level that the capless shifter's output must hold with EN high, so a run
* whose strap did not reach the core fails instead of measuring the other mode
.param strap_level={capless > 0.5 ? vdd : 0}
.csparam strap_level={strap_level}
.csparam strap_band={0.1*vdd}
