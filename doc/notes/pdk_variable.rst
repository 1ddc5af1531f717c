.. ------------------------------------------------------------------------------
.. pdk_variable.rst : stand-alone ngspice searched the wrong kit
.. ------------------------------------------------------------------------------

PDK variable in stand-alone runs
================================

The kit's ngspice start-up file builds the model search path from $PDK_ROOT/$PDK, and the machine's default PDK names another kit. Block decks run by hand outside signoff therefore searched the wrong folder for the SG13G2 model libraries and stopped on the first .lib line.

Stand-alone runs set PDK=ihp-sg13g2. signoff writes its own start-up file and supplies the corner models itself, so it does not depend on the variable.
