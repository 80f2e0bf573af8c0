"""Synthetic model parameters with known answers, for the model's tests (not a corner's figures)."""
import numpy as np

from model.params import FIELDS, Params

UI = 500e-12


def trapezoid_pulse(amplitude=0.3, delay=200e-12, edge=20e-12, dt=1e-12, span=4e-9, ui=UI):
    """p(t): 0 before `delay`, a linear edge of `edge` to `amplitude`, flat, and back down over `edge` one UI
    later. With symbols +-1, a change of bit k crosses zero at t_k + delay + edge / 2 exactly: no ISI."""
    t = np.arange(int(round(span / dt)) + 1) * dt
    up = np.clip((t - delay) / edge, 0, 1)
    down = np.clip((t - delay - ui) / edge, 0, 1)
    return (amplitude * (up - down)).tolist()


def params(**changes):
    """A Params with an ideal rotator (31.25 ps a code from 0), no clock delay, no noise, a linear buffer."""
    values = dict(
        corner="synthetic", process="tt", vdd_v=1.8, temp_c=25.0, ui_s=UI, tx_t0_s=0.0, phase_t0_s=0.0,
        tx_vppd_v=1.45, tx_edge_s=30e-12,
        pulse_dt_s=1e-12, pulse_in_v=trapezoid_pulse(), pulse_in_dc_v=0.0,
        buf_in_v=[-1.0, 1.0], buf_out_v=[-1.0, 1.0], buf_tau_s=1e-13, buf_delay_s=0.0, fe_noise_v=0.0,
        ph0_s=0.0, rot_ck_s=[c * 31.25e-12 for c in range(64)], rot_ckb_s=[1e-9 + c * 31.25e-12 for c in range(64)],
        clk_delay_s=0.0, aperture_s=0.0, apertures_s=[0.0] * 8, offsets_v=[0.0] * 8, sampler_noise_v=0.0,
        supply_gain_s_per_v=0.0, droop_dt_s=1e-9, droop_v=[0.0, 0.0], rj_rms_s=0.0)
    values.update(changes)
    # one aperture for every sampler unless each is given; aperture_s is their mean
    if "apertures_s" not in changes:
        values["apertures_s"] = [values["aperture_s"]] * 8
    elif "aperture_s" not in changes:
        values["aperture_s"] = sum(values["apertures_s"]) / 8
    sources = {name: {"bench": "synthetic", "corner": "none", "date": "none", "deck": "tests/model_synth.py"}
               for name in FIELDS}
    return Params(**values, sources=sources)
