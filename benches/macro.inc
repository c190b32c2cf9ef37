* ------------------------------------------------------------------------------
* macro.inc         parent levels of the macro above its leaves
* ------------------------------------------------------------------------------
* Only leaves are listed in the sign-off configuration, so that a drawn leaf
* is simulated from its extraction. The parents come in here as schematics.
.include ../cells/bor_core.spice
.include ../cells/artbrownout.spice
