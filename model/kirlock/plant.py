"""Reference-cycle plant of the loop for the logic's testbench: PFD and pump, filter,
regulated ring, divider and window monitor, stepped between the logic's events."""

import bisect
import math
import operator

PS = 1e-12
RATIOS = (6, 8, 10, 10)
MAX_STEP = 0.5e-9


class Plant:
    """pump_scale, resistor_scale and c1_scale multiply the pump currents, the
    filter resistor and C1, and mapping_offset (V) is added to VREG's static
    mapping, so that the plant can be set against a transistor run."""

    def __init__(self, params, temperature_c=None, pump_scale=1.0, mapping_offset=0.0,
                 resistor_scale=1.0, c1_scale=1.0):
        try:
            self._load(params)
        except KeyError as exc:
            raise ValueError(f"plant parameters have no {exc.args[0]}") from exc
        for name, scale in (("pump", pump_scale), ("resistor", resistor_scale),
                            ("C1", c1_scale)):
            if not scale > 0:
                raise ValueError(f"{name} scale must be positive, not {scale}")
        self._bias_scale *= pump_scale
        self._r *= resistor_scale
        self._c1 *= c1_scale
        self._c = self._c1 + self._c2
        self._tau_filter = self._r * self._c1 * self._c2 / self._c
        self.mapping_offset = float(mapping_offset)
        self.temperature_c = (self.corner_temperature_c if temperature_c is None
                              else float(temperature_c))

        # logic outputs, all low until the first call of controls
        self._band = self._nsel = self._icp = self._dac_code = 0
        self._rx_en = self._vco_en = self._cp_en = self._mon_en = 0
        self._dac_drive = self._sar_sel = self._div_rst_n = 0
        self._curve = self._curves[0]
        self._i_up = self._i_dn = 0.0
        self._driven = False
        self._target = self.dac_volts(0) + self._buffer_error
        self._rx_rise = None

        # analog state
        self.vctrl = 0.0
        self.vint = 0.0
        self._reference_error = 0.0
        self.vreg = self._static(0.0)
        self._vreg_rate = 0.0
        self._phase = 0.0

        # divider
        self.fb_level = 0
        self._running = False
        self._cycles_left = 0.0
        self._next_level = 1
        self._pending = []
        self._transitions = []

        # phase detector
        self._up = False
        self._dn = False
        self._pair_start = 0.0
        self._blind_until = -math.inf
        self.last_error_ps = None

        self._t = 0.0
        self._now_ps = 0

    def _load(self, p):
        mv = 1e-3
        self.corner_temperature_c = float(p["temperature_c"])

        # window and band curves on the control voltage
        self._vwl = p["window_vwl_mv"] * mv
        self._vmid = p["window_mid_mv"] * mv
        self._vwh = p["window_vwh_mv"] * mv
        below = self._vwl - self._vmid
        above = self._vwh - self._vmid
        if not below < 0 < above:
            raise ValueError("window taps out of order")
        self._curves = []
        for low, mid, high in zip(p["band_vwl_mhz"], p["band_mid_mhz"], p["band_vwh_mhz"],
                                  strict=True):
            low, mid, high = low * 1e6, mid * 1e6, high * 1e6
            square = ((high - mid) / above - (low - mid) / below) / (above - below)
            linear = (high - mid) / above - square * above
            self._curves.append((mid, linear, square, below, above,
                                 low, linear + 2 * square * below,
                                 high, linear + 2 * square * above))
        if len(self._curves) != 8:
            raise ValueError(f"{len(self._curves)} band curves, not 8")
        self._drift = p["ring_drift_pct"] / 100 / 80
        self._floor = p["ring_floor_mhz"] * 1e6

        # regulator, VREG through the three static points and one pole
        self._reg_mid = p["regulator_mid_mv"] * mv
        self._reg_low_slope = (self._reg_mid - p["regulator_vwl_mv"] * mv) / -below
        self._reg_high_slope = (p["regulator_vwh_mv"] * mv - self._reg_mid) / above
        if not (self._reg_low_slope > 0 and self._reg_high_slope > 0):
            raise ValueError("regulator mapping does not rise")
        natural, self._reg_zeta = resonance(p["regulator_bandwidth_mhz"] * 1e6,
                                            p["regulator_peaking_db"])
        self._reg_omega = 2 * math.pi * natural
        # the filtered references and the bypass charge at closure, held over a relock
        # because the filters' time constants are several times the relock limit
        self._closure_error = p["regulator_closure_error_mv"] * mv

        # pump and transfer
        self._unit = p["pump_unit_ua"] * 1e-6
        self._offset = p["pump_offset_ua"] * 1e-6
        self._ratio = p["pump_up_down_ratio"]
        self._bias_scale = p["pump_bias_scale"]
        self._mirror_settle = p["pump_mirror_settle_ns"] * 1e-9
        self._leak = p["pump_leak_na"] * 1e-9
        self._transfer_code = p["transfer_code"]
        self._delays = [d * PS for d in p["transfer_delay_ps"]]
        self._charges = [q * 1e-15 for q in p["transfer_charge_fc"]]
        if len(self._delays) != len(self._charges) or len(self._delays) < 2 \
                or any(b <= a for a, b in zip(self._delays, self._delays[1:])):
            raise ValueError("pump transfer table is not a rising list of delays with charges")
        self._reset = p["pfd_reset_ps"] * PS

        # filter
        self._r = p["filter_r_kohm"] * 1e3
        self._c1 = p["filter_c1_pf"] * 1e-12
        self._c2 = p["filter_c2_pf"] * 1e-12
        self._c = self._c1 + self._c2
        self._tau_filter = self._r * self._c1 * self._c2 / self._c

        # divider
        self._start_edges = p["divider_start_edges"]
        self._divider_delay = p["divider_delay_ps"] * PS
        self._clear_delay = p["divider_clear_ps"] * PS
        if self._divider_delay < 2 * PS:
            raise ValueError("divider delay below 2 ps leaves no room for a step")
        # a step never holds both a ring edge and the FB edge that it starts
        self._edge_step = min(MAX_STEP, self._divider_delay - PS)

        # monitor
        self._tap0 = p["dac_tap0_mv"] * mv
        self._lsb = p["dac_lsb_mv"] * mv
        self._hi_offset = p["compare_hi_offset_mv"] * mv
        self._lo_offset = p["compare_lo_offset_mv"] * mv
        self._sar_offset = p["compare_sar_offset_mv"] * mv
        self._compare_ps = math.ceil(max(p["compare_hi_delay_ns"], p["compare_lo_delay_ns"]) * 1e3)

        # dac buffer, a transconductance with a current clamp
        self._gm = p["buffer_gm_ms"] * 1e-3
        self._limit = p["buffer_limit_ua"] * 1e-6 * p["buffer_bias_scale"]
        self._buffer_error = p["buffer_error_mv"] * mv
        self._release = p["buffer_release_mv"] * mv

        self.refclk_delay_ps = round(p["refclk_delay_ns"] * 1e3)

    # static mapping and ring

    def _static(self, vctrl):
        slope = self._reg_low_slope if vctrl < self._vmid else self._reg_high_slope
        return self._reg_mid + slope * (vctrl - self._vmid) + self.mapping_offset

    def _frequency(self, vreg, curve=None):
        slope = self._reg_low_slope if vreg < self._reg_mid else self._reg_high_slope
        x = (vreg - self._reg_mid) / slope
        mid, linear, square, below, above, low, low_slope, high, high_slope = curve or self._curve
        if x < below:
            f = low + low_slope * (x - below)
        elif x > above:
            f = high + high_slope * (x - above)
        else:
            f = mid + x * (linear + square * x)
        f *= 1 + self._drift * (self.temperature_c - self.corner_temperature_c)
        return f if f > self._floor else self._floor

    @property
    def ring_hz(self):
        return self._frequency(self.vreg) if self._vco_en else 0.0

    def dac_volts(self, code):
        return self._tap0 + code * self._lsb

    def static_frequency(self, band, vctrl):
        """Ring frequency of a band with VREG settled on VCTRL, at the present temperature."""
        return self._frequency(self._static(vctrl), self._curves[_level("band", band, 7)])

    def pump_currents(self, code):
        """Up and down currents at a pump code, mirrors settled."""
        mean = self.pump_current(code)
        return (2 * mean * self._ratio / (1 + self._ratio), 2 * mean / (1 + self._ratio))

    def pump_current(self, code):
        """Mean of the up and down currents at a pump code, mirrors settled."""
        mean = self._offset + self._unit * _level("icp", code, 31) if code else 0.0
        return max(mean, 0.0) * self._bias_scale

    def preset(self, t_ps, vctrl, vint, fb_rise_ps):
        """Start in the middle of a closed loop: the filter charged, VREG and the
        regulator's references settled (no closure error) and the divider running
        so that FB next rises at fb_rise_ps. The controls must already have the
        ring, divider and pump enabled."""
        t = self._time(t_ps) * PS
        self._run_to(t)
        if not (self._vco_en and self._div_rst_n):
            raise ValueError("preset needs vco_en and div_rst_n high")
        self.vctrl, self.vint = float(vctrl), float(vint)
        self._reference_error = 0.0
        self.vreg = self._static(self.vctrl)
        self._vreg_rate = 0.0
        self.fb_level = 0
        self._pending = []
        self._up = self._dn = False
        self._running = True
        self._next_level = 1
        self._rx_rise = t - self._mirror_settle - self.refclk_delay_ps * PS
        lead = fb_rise_ps * PS - self._divider_delay - t
        if lead <= 0:
            raise ValueError("FB's first rise must come after the preset time and the divider delay")
        self._cycles_left = lead * self._frequency(self.vreg)

    # interface

    def controls(self, t_ps, band=None, nsel=None, icp=None, dac_code=None, rx_en=None,
                 vco_en=None, cp_en=None, mon_en=None, dac_drive=None, sar_sel=None,
                 div_rst_n=None):
        t_ps = self._time(t_ps)
        t = t_ps * PS
        self._run_to(t)

        if band is not None:
            self._band = _level("band", band, 7)
            self._curve = self._curves[self._band]
        if nsel is not None:
            self._nsel = _level("nsel", nsel, 3)
        if icp is not None:
            self._icp = _level("icp", icp, 31)
            mean = self._offset + self._unit * self._icp if self._icp else 0.0
            mean = max(mean, 0.0)
            self._i_up = 2 * mean * self._ratio / (1 + self._ratio)
            self._i_dn = 2 * mean / (1 + self._ratio)
        if dac_code is not None:
            self._dac_code = _level("dac_code", dac_code, 63)
        if rx_en is not None:
            rx_en = _level("rx_en", rx_en)
            if rx_en and not self._rx_en:
                self._rx_rise = t
            elif not rx_en:
                self._rx_rise = None
            self._rx_en = rx_en
        if vco_en is not None:
            self._vco_en = _level("vco_en", vco_en)
        if cp_en is not None:
            cp_en = _level("cp_en", cp_en)
            if cp_en and not self._cp_en:
                self._reference_error = self._closure_error
            elif not cp_en:
                self._reference_error = 0.0
            self._cp_en = cp_en
        if sar_sel is not None:
            self._sar_sel = _level("sar_sel", sar_sel)
        if mon_en is not None:
            self._mon_en = _level("mon_en", mon_en)
        if dac_drive is not None:
            self._dac_drive = _level("dac_drive", dac_drive)
        if div_rst_n is not None:
            div_rst_n = _level("div_rst_n", div_rst_n)
            if div_rst_n and not self._div_rst_n:
                self._release_divider()
            elif not div_rst_n and self._div_rst_n:
                self._reset_divider(t)
            self._div_rst_n = div_rst_n

        # the buffer is gated by the monitor enable
        driven = bool(self._dac_drive and self._mon_en)
        if self._driven and not driven:
            self.vint += self._release * self._c / self._c1
        self._driven = driven
        self._target = self.dac_volts(self._dac_code) + self._buffer_error

    def advance(self, t_ps):
        t_ps = self._time(t_ps)
        self._run_to(t_ps * PS)
        transitions = self._transitions
        self._transitions = []
        return transitions

    def reference_edge(self, t_ps):
        t_ps = self._time(t_ps)
        if not self._rx_en:
            raise ValueError(f"REFCLK edge at {t_ps} ps with rx_en low")
        first = round(self._rx_rise / PS) + self.refclk_delay_ps
        if t_ps < first:
            raise ValueError(f"REFCLK edge at {t_ps} ps, before the first clean edge at {first} ps")
        t = t_ps * PS
        self._run_to(t)

        # comparators decide on the edge, ahead of the pump's response to it
        if self._mon_en:
            hi = int(self.vctrl > self._vwh + self._hi_offset)
            if self._sar_sel:
                threshold = self.dac_volts(self._dac_code) + self._sar_offset
            else:
                threshold = self._vwl + self._lo_offset
            lo = int(self.vctrl < threshold)
        else:
            hi = lo = 0

        self._phase_detector(t, reference=True)
        return hi, lo, t_ps + self._compare_ps

    def _time(self, t_ps):
        t_ps = operator.index(t_ps)
        if t_ps < self._now_ps:
            raise ValueError(f"time {t_ps} ps runs back from {self._now_ps} ps")
        self._now_ps = t_ps
        return t_ps

    # divider

    def _release_divider(self):
        self._running = True
        self._cycles_left = 1.0 - self._phase + (self._start_edges - 1)
        self._next_level = 1

    def _reset_divider(self, t):
        self._running = False
        self._pending = []
        if self.fb_level:
            self._pending.append((round((t + self._clear_delay) / PS), 0))

    def _divider_edge(self, t_edge):
        # a new nsel counts from the next half period, a clean switch the counter itself may not make
        t_ps = round((t_edge + self._divider_delay) / PS)
        bisect.insort(self._pending, (t_ps, self._next_level))
        self._next_level ^= 1
        return RATIOS[self._nsel] // 2

    def _feedback(self, t_ps, level):
        self.fb_level = level
        self._transitions.append((t_ps, level))
        if level:
            self._phase_detector(t_ps * PS, reference=False)

    # phase detector and pump

    def _phase_detector(self, t, reference):
        if t < self._blind_until:
            return
        if reference:
            if self._dn:
                self._pair(self._pair_start - t, t)
            elif not self._up:
                self._up = True
                self._pair_start = t
        else:
            if self._up:
                self._pair(t - self._pair_start, t)
            elif not self._dn:
                self._dn = True
                self._pair_start = t

    def _pair(self, delay, t):
        """Close a pairing of REF and FB edges, delay = FB - REF.

        The pump ran at its steady current while one side was on, and the rest of
        the measured transfer at this delay lands as one charge on C2."""
        self._up = self._dn = False
        self._blind_until = t + self._reset
        self.last_error_ps = round(delay / PS)
        if self._cp_en:
            current = self._i_up if delay > 0 else self._i_dn
            extra = self._transfer(delay) - current * delay
            self.vctrl += self._pump_scale(t) * extra / self._c2

    def _transfer(self, delay):
        delays, charges = self._delays, self._charges
        if delay <= delays[0]:
            charge = charges[0] * self._icp / self._transfer_code
            return charge + self._i_dn * (delay - delays[0])
        if delay >= delays[-1]:
            charge = charges[-1] * self._icp / self._transfer_code
            return charge + self._i_up * (delay - delays[-1])
        index = bisect.bisect_right(delays, delay)
        d0, d1 = delays[index - 1], delays[index]
        q0, q1 = charges[index - 1], charges[index]
        return (q0 + (q1 - q0) * (delay - d0) / (d1 - d0)) * self._icp / self._transfer_code

    def _pump_scale(self, t):
        if self._rx_rise is None:
            return 0.0
        return self._bias_scale * min(1.0, (t - self._rx_rise) / self._mirror_settle)

    # stepping

    def _run_to(self, t_end):
        while True:
            while self._pending and self._pending[0][0] * PS <= self._t:
                self._feedback(*self._pending.pop(0))
            pending = self._pending
            if self._t >= t_end:
                return
            stop = t_end
            if pending and pending[0][0] * PS < stop:
                stop = pending[0][0] * PS
            limit = MAX_STEP
            f0 = self._frequency(self.vreg) if self._vco_en else 0.0
            if self._running and self._cycles_left < 2 * MAX_STEP * f0:
                limit = self._edge_step
            if stop - self._t > limit:
                self._step(limit, f0)
                self._t += limit
            else:
                self._step(stop - self._t, f0)
                self._t = stop

    def _step(self, h, f0):
        t = self._t
        vc0, vi0, vreg0 = self.vctrl, self.vint, self.vreg

        # pump current into VCTRL
        current = 0.0
        if self._cp_en and (self._up or self._dn):
            scale = self._pump_scale(t + 0.5 * h)
            if self._up:
                current += scale * self._i_up
            if self._dn:
                current -= scale * self._i_dn
        if current == 0.0:
            # the bench prints the size of the switches' leakage only, taken as a sink
            current = -self._leak

        # filter, exact for constant currents
        drive = 0.0
        linear = False
        if self._driven:
            drive = self._gm * (self._target - vi0)
            if abs(drive) < self._limit:
                linear = True
            else:
                drive = math.copysign(self._limit, drive)
        if linear:
            vc1, vi1 = self._driven_filter(h, current, vc0, vi0)
        else:
            charge = self._c1 * vi0 + self._c2 * vc0 + (current + drive) * h
            final = self._tau_filter * (current / self._c2 - drive / self._c1)
            difference = final + (vc0 - vi0 - final) * math.exp(-h / self._tau_filter)
            vc1 = (charge + self._c1 * difference) / self._c
            vi1 = (charge - self._c2 * difference) / self._c
        self.vctrl, self.vint = vc1, vi1

        # regulator as a resonant pair, its input held at the step's midpoint
        target = 0.5 * (self._static(vc0) + self._static(vc1)) + self._reference_error
        omega, zeta = self._reg_omega, self._reg_zeta
        sigma = zeta * omega
        damped = omega * math.sqrt(1 - zeta * zeta)
        offset, rate = vreg0 - target, self._vreg_rate
        decay = math.exp(-sigma * h)
        cosine, sine = math.cos(damped * h), math.sin(damped * h)
        vreg1 = target + decay * (offset * cosine + (rate + sigma * offset) / damped * sine)
        self._vreg_rate = decay * (rate * cosine - (sigma * rate + omega * omega * offset) / damped * sine)
        self.vreg = vreg1

        # ring phase, with the frequency taken as a ramp over the step
        if not self._vco_en:
            return
        f1 = self._frequency(vreg1)
        cycles = 0.5 * h * (f0 + f1)
        if self._running:
            left = self._cycles_left
            while cycles >= left:
                bend = (f1 - f0) / (2 * h)
                s = 2 * left / (f0 + math.sqrt(f0 * f0 + 4 * bend * left))
                left += self._divider_edge(t + s)
            self._cycles_left = left - cycles
        self._phase = (self._phase + cycles) % 1.0

    def _driven_filter(self, h, current, vc0, vi0):
        """R-C1-C2 with the buffer's transconductance on VINT, through the matrix
        exponential of the 2x2 system."""
        a2 = 1 / (self._r * self._c2)
        a1 = 1 / (self._r * self._c1)
        g1 = self._gm / self._c1
        m00, m01, m10, m11 = -a2, a2, a1, -a1 - g1
        vi_final = self._target + current / self._gm
        vc_final = vi_final + current * self._r
        e0, e1 = vc0 - vc_final, vi0 - vi_final
        mean = 0.5 * (m00 + m11)
        root = math.sqrt(0.25 * (m00 - m11) ** 2 + m01 * m10)
        scale = math.exp(mean * h)
        even = math.cosh(root * h)
        odd = math.sinh(root * h) / root
        vc1 = vc_final + scale * (even * e0 + odd * ((m00 - mean) * e0 + m01 * e1))
        vi1 = vi_final + scale * (even * e1 + odd * (m10 * e0 + (m11 - mean) * e1))
        return vc1, vi1


def resonance(bandwidth, peaking_db):
    """Natural frequency and damping of a second-order low-pass with this -3 dB
    bandwidth and peak. A response with no peak is taken as maximally flat."""
    if bandwidth <= 0:
        raise ValueError("regulator bandwidth must be positive")
    if peaking_db <= 0:
        zeta = math.sqrt(0.5)
    else:
        peak = 10 ** (peaking_db / 20)
        zeta = math.sqrt((1 - math.sqrt(1 - 1 / peak ** 2)) / 2)
    square = zeta * zeta
    ratio = math.sqrt(1 - 2 * square + math.sqrt(4 * square * square - 4 * square + 2))
    return bandwidth / ratio, zeta


def _level(name, value, top=1):
    value = operator.index(value)
    if not 0 <= value <= top:
        raise ValueError(f"{name} = {value} lies outside 0 to {top}")
    return value
