* The rotator's schematic for signoff/rotator.toml and signoff/giquart.toml (the LVS of its layout): the
* hierarchy level rx/rotator.sp and the .subckt of every leaf it uses (each in its own file under rx/).
* Not a block of its own: a list of includes.
.include rx/cml_sel4.sp
.include rx/cml_pi8.sp
.include rx/cml2cmos.sp
.include rx/rotator.sp
