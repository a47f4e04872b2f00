.param vdd=1.2
.param vsg=0.455
.param iref_nom=5u
.param code=7
.param code_nominal=7
.param input_dc=0
.param iref_on=0
