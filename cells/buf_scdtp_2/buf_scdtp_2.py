"""SC-DTPMOS buffer: two SC-DTPMOS inverters, the second at drive 2, each with its own well and switch."""

import hdl21 as h
from sky130_hdl21.primitives import NMOS_1p8V_LOW, NMOS_1p8V_STD, PMOS_1p8V_STD

# logic function of each output, in Liberty syntax
FUNCTION = {"X": "A"}

LENGTH = 0.15
FINGER_W = 0.58

# stage 1, A to mid
PMOS1_W = 0.42
NMOS1_FINGERS = 4
SWITCH1_FINGERS = 1

# stage 2, mid to X
PMOS2_FINGERS = 2
PMOS2_FINGER_W = 0.42
NMOS2_FINGERS = 8
SWITCH2_FINGERS = 2

# capacitors: nfet_01v8 whose body is the substrate, sized in doc/sizing.rst
CAP_W = 0.42
CAP_L = 0.15


@h.module
class buf_scdtp_2:
    A = h.Input()
    X = h.Output()
    VGND = h.Inout()
    VPWR = h.Inout()
    mid = h.Signal()
    W1 = h.Signal()
    W2 = h.Signal()

    mp1 = PMOS_1p8V_STD(w=PMOS1_W, l=LENGTH, nf=1)(d=mid, g=A, s=VPWR, b=W1)
    mn1 = NMOS_1p8V_LOW(w=NMOS1_FINGERS * FINGER_W, l=LENGTH, nf=NMOS1_FINGERS)(d=mid, g=A, s=VGND, b=VGND)
    ms1 = NMOS_1p8V_LOW(w=SWITCH1_FINGERS * FINGER_W, l=LENGTH, nf=SWITCH1_FINGERS)(d=W1, g=A, s=VGND, b=VGND)
    mc1 = NMOS_1p8V_STD(w=CAP_W, l=CAP_L, nf=1)(d=W1, g=A, s=W1, b=VGND)

    mp2 = PMOS_1p8V_STD(w=PMOS2_FINGERS * PMOS2_FINGER_W, l=LENGTH, nf=PMOS2_FINGERS)(d=X, g=mid, s=VPWR, b=W2)
    mn2 = NMOS_1p8V_LOW(w=NMOS2_FINGERS * FINGER_W, l=LENGTH, nf=NMOS2_FINGERS)(d=X, g=mid, s=VGND, b=VGND)
    ms2 = NMOS_1p8V_LOW(w=SWITCH2_FINGERS * FINGER_W, l=LENGTH, nf=SWITCH2_FINGERS)(d=W2, g=mid, s=VGND, b=VGND)
    mc2 = NMOS_1p8V_STD(w=CAP_W, l=CAP_L, nf=1)(d=W2, g=mid, s=W2, b=VGND)
