* Typed out by python3 -m sumac.macro_program; edit the program, not this file.

.param t_period=20n t_first_edge=10n t_setup=6n
.param t_release=84n
.param alternate_from=16 alternate_to=48
.param standby_from=67 standby_to=70
.param t_limit=4130n
