"""Period of the himosc relaxation loop"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    vth_v: float
    vtl_v: float
    ceff_f: float
    cth_f: float
    ctl_f: float
    isrc_a: float
    isnk_a: float
    td_h_s: float
    td_l_s: float
    vos_h_v: float
    vos_l_v: float
    qinj_h_c: float
    qinj_l_c: float

    @classmethod
    def from_values(cls, values):
        return cls(**{name: values[name] for name in cls.__dataclass_fields__})

    def scaled(self, current=1.0, delay=1.0):
        """The same corner with every timing current and comparator delay scaled, as RANGE does."""
        return Corner(**{**self.__dict__,
                         "isrc_a": self.isrc_a * current, "isnk_a": self.isnk_a * current,
                         "td_h_s": self.td_h_s * delay, "td_l_s": self.td_l_s * delay})


def window(corner):
    """dV = V_TH - V_TL."""
    return corner.vth_v - corner.vtl_v


def window_charge(corner):
    """Charge between the two trip points: Ceff over the window, and each offset at its local capacitance.

    Comparator H trips at V_TH + vos_h and comparator L at V_TL - vos_l.
    """
    return (corner.ceff_f * window(corner)
            + corner.cth_f * corner.vos_h_v + corner.ctl_f * corner.vos_l_v)


def slopes(corner):
    """vcap slope at each threshold, I over the local capacitance, in V/s."""
    return corner.isrc_a / corner.cth_f, corner.isnk_a / corner.ctl_f


def charge_time(corner):
    """CLK high: the undershoot below V_TL is charged back, then the window, then the delay at V_TH.

    The undershoot holds the sink current over the lower delay, and qinj_l is the charge
    that the turn-around at V_TL takes from vcap.
    """
    undershoot = corner.isnk_a * corner.td_l_s
    return (undershoot + corner.qinj_l_c + window_charge(corner)) / corner.isrc_a + corner.td_h_s


def discharge_time(corner):
    """CLK low: the overshoot above V_TH is discharged, then the window, then the delay at V_TL."""
    overshoot = corner.isrc_a * corner.td_h_s
    return (overshoot + corner.qinj_h_c + window_charge(corner)) / corner.isnk_a + corner.td_l_s


def period(corner):
    """T = T_charge + T_discharge."""
    return charge_time(corner) + discharge_time(corner)


def frequency(corner):
    """f = 1/T."""
    return 1.0 / period(corner)


def duty(corner):
    """Share of the period with CLK high."""
    return charge_time(corner) / period(corner)


def ramp_period(corner):
    """The first-order period 2 Ceff dV / I, with I the mean of source and sink."""
    current = 0.5 * (corner.isrc_a + corner.isnk_a)
    return 2 * corner.ceff_f * window(corner) / current
