"""DTPMOS inverter, with the PMOS well tied to A."""

import hdl21 as h
from sky130_hdl21.primitives import NMOS_1p8V_LOW, PMOS_1p8V_STD

# logic function of each output, in Liberty syntax
FUNCTION = {"Y": "!A"}

LENGTH = 0.15
PMOS_W = 0.42

# NMOS, from the sizing on the extracted netlist in doc/sizing.rst
NMOS_FINGERS = 4
NMOS_FINGER_W = 0.58


@h.module
class inv_dtp_1:
    A = h.Input()
    Y = h.Output()
    VGND = h.Inout()
    VPWR = h.Inout()

    mp = PMOS_1p8V_STD(w=PMOS_W, l=LENGTH, nf=1)(d=Y, g=A, s=VPWR, b=A)

    # A multi-finger device is one instance whose w is the total over all fingers.
    mn = NMOS_1p8V_LOW(w=NMOS_FINGERS * NMOS_FINGER_W, l=LENGTH, nf=NMOS_FINGERS)(
        d=Y, g=A, s=VGND, b=VGND
    )
