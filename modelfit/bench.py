# ============================================================================
# bench.py  Model bench: block runs, fit, model runs, figures
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from . import fit, readout, spice

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODELS = ("lia_bias", "lia_preamp", "lia_highpass", "lia_transconductor", "lia_tia")

VAJ_STEPS = (0.04, 0.02, 0, -0.02, -0.04, -0.06, -0.08)
SENSORS = (100, 316, 1000, 3160, 10000)
R_REF = 1000
R_CAL = 1000
RESERVE_VIN = 200e-9
RESERVE_TONE = 20e-6
RESERVE_STOP = 0.5
SENSOR_STOP = 0.3


# ----------------------------------------------------------------------------
# Transistor runs and fit
# ----------------------------------------------------------------------------

def transistor_runs(folder, header, netlist):
    chain = [header, netlist, ROOT / "cells" / "lia.spice"]
    block = [header, netlist]

    def run(name, includes, expect, settings=()):
        deck = spice.assemble(DECKS / f"{name}.sp", includes, settings)
        return spice.run(deck, folder, name, expect)

    results = {
        "chain_ac": run("chain_ac", chain, ["vdd_v", "vcm_v", "preamp_dm_v", "preamp_cm_v",
                                            "chain_gain_000_db", "chain_gain_111_db"]),
        "chain_highpass": run("chain_highpass", chain, ["vaj_v", "f_hp_hz", "passband"],
                              [("vaj_steps", VAJ_STEPS)]),
        "chain_noise": run("chain_noise", chain, []),
        "preamp_clip": run("preamp_clip", block, []),
        "transconductor": run("transconductor", block, ["iout_dc_a", "vb_v", "code", "g_s",
                                                        "g_reflow_s"]),
        "tia": run("tia", block, ["out_offset_v", "vcm_v"]),
    }
    if len(results["chain_highpass"]["f_hp_hz"]) != len(VAJ_STEPS):
        raise spice.SimulationError("chain_highpass: a corner is missing")
    return results


def fit_blocks(folder, runs):
    chain = runs["chain_ac"]
    vdd = chain["vdd_v"][0]
    params = {}

    # bias
    params["lia_bias"] = {"vcm_ratio": fit.check_range("vcm_ratio", chain["vcm_v"][0] / vdd, 0.3, 0.7)}

    # preamplifier
    f0, h0 = spice.read_complex(folder / "preamp_bw0.dat")
    f1, h1 = spice.read_complex(folder / "preamp_bw1.dat")
    preamp = fit.fit_preamp_poles(f0, h0, f1, h1)
    frequency, density = spice.read_table(folder / "preamp_noise.dat", 2)
    band = frequency <= 1e5
    preamp.update(fit.fit_noise(frequency[band], density[band]))
    sweep_in, vin, _, vout = spice.read_table(folder / "preamp_clip.dat", 4)
    preamp.update(fit.fit_clip(vin, vout, preamp["gain"]))
    preamp["vos"] = fit.check_range("vos", chain["preamp_dm_v"][0] / preamp["gain"], -0.01, 0.01)
    preamp["vocm"] = fit.check_range("vocm", chain["preamp_cm_v"][0], 0.2, vdd)
    params["lia_preamp"] = preamp

    # high-pass coupling, referred to the nominal vaj
    coupling = runs["chain_highpass"]
    nominal = VAJ_STEPS.index(0)
    vaj_ref = coupling["vaj_v"][nominal]
    highpass = fit.fit_highpass(coupling["vaj_v"], coupling["f_hp_hz"], vaj_ref)
    highpass["passband"] = fit.check_range("passband", coupling["passband"][nominal], 0.5, 1.0)
    params["lia_highpass"] = highpass

    # transconductor
    block = runs["transconductor"]
    if block["g_reflow_s"][0] >= 0 or block["g_s"][block["code"].index(0)] <= 0:
        raise fit.FitError("transconductor sign does not follow the reference")
    r_deg, departure = fit.fit_degeneration(block["code"], block["g_s"])
    params["lia_transconductor"] = {
        "r_deg": r_deg,
        "i_offset": fit.check_range("i_offset", block["iout_dc_a"][0], -1e-5, 1e-5),
        "vb_level": fit.check_range("vb_level", block["vb_v"][0], 0.2, vdd),
    }

    # transimpedance amplifier
    tia_block = runs["tia"]
    frequency, transimpedance = spice.read_complex(folder / "tia_ac.dat")
    tia = fit.fit_tia(frequency, transimpedance)
    current, vout = spice.read_table(folder / "tia_swing.dat", 2)
    tia.update(fit.fit_swing(current, vout, tia_block["vcm_v"][0]))
    tia["out_offset"] = fit.check_range("out_offset", tia_block["out_offset_v"][0], -0.3, 0.3)
    params["lia_tia"] = tia

    return params, departure


def write_model_cards(path, params):
    lines = ["* model parameters fitted from the block runs of this folder"]
    for block in MODELS:
        values = " ".join(f"{name}={value:.8g}" for name, value in params[block].items())
        lines.append(f".model {block}_fit {block}_model {values}")
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def model_runs(folder, header, cards):
    includes = [header, cards, ROOT / "models" / "lia_model.spice"]

    def run(name, expect, settings=()):
        deck = spice.assemble(DECKS / f"{name}.sp", includes, settings)
        return spice.run(deck, folder, name, expect)

    gain = run("model_gain", ["model_gain_000_db", "model_gain_111_db", "model_vn_10k_nv"])

    # the zero-input run has neither the signal nor the tone
    reserve = {}
    for case, signal, tone in (("signal", RESERVE_VIN, RESERVE_TONE), ("zero", 0, 0)):
        figures = run("model_reserve", ["gain", "tone_v", "lp_v"],
                      [("signal", (signal,)), ("tones", (tone,)), ("tran_stop", (RESERVE_STOP,))])
        if figures["tone_v"] != [tone] or len(figures["lp_v"]) != 1:
            raise spice.SimulationError(f"model_reserve: the {case} run read no single output")
        reserve[case] = figures["lp_v"][0]
        reserve["gain"] = figures["gain"][0]

    sensor = run("model_sensor", ["sensor_ohm", "lp_v", "lp_zero_v"],
                 [("sensors", SENSORS), ("tran_stop", (SENSOR_STOP,))])
    if sensor["sensor_ohm"] != [float(value) for value in SENSORS]:
        raise spice.SimulationError("model_sensor: a sensor reading is missing")
    return gain, reserve, sensor


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(params, departure, runs, gain, reserve, sensor):
    chain = runs["chain_ac"]
    preamp = params["lia_preamp"]
    highpass = params["lia_highpass"]
    tia = params["lia_tia"]

    chain_step = chain["chain_gain_000_db"][0] - chain["chain_gain_111_db"][0]
    model_step = gain["model_gain_000_db"][0] - gain["model_gain_111_db"][0]
    reserve_pct = readout.rectified_error_pct(reserve["signal"], reserve["zero"], reserve["gain"],
                                              RESERVE_VIN)
    errors = readout.sensor_errors_pct(sensor["sensor_ohm"], sensor["lp_v"], sensor["lp_zero_v"][0],
                                       R_REF, R_CAL)

    return [
        ("gain_error_db",      gain["model_gain_000_db"][0] - chain["chain_gain_000_db"][0]),
        ("reserve_error_pct",  reserve_pct),
        ("sensor_error_pct",   readout.worst(error for sensor_ohm, error in errors.items()
                                             if sensor_ohm != R_CAL)),
        ("law_error_pct",      readout.worst(departure)),
        ("step_error_db",      model_step - chain_step),
        ("chain_gain_000_db",  chain["chain_gain_000_db"][0]),
        ("model_gain_000_db",  gain["model_gain_000_db"][0]),
        ("model_vn_10k_nv",    gain["model_vn_10k_nv"][0]),
        ("preamp_gain",        preamp["gain"]),
        ("f_bw0_khz",          preamp["f_bw0"] / 1e3),
        ("f_bw1_khz",          preamp["f_bw1"] / 1e3),
        ("f_second_mhz",       preamp["f_second"] / 1e6),
        ("vn_white_nv",        preamp["vn_white"] * 1e9),
        ("f_flicker_khz",      preamp["f_flicker"] / 1e3),
        ("vos_uv",             preamp["vos"] * 1e6),
        ("vclip_v",            preamp["vclip"]),
        ("f_hp_hz",            highpass["f_floor"] + highpass["f_vaj"]),
        ("v_slope_mv",         highpass["v_slope"] * 1e3),
        ("passband",           highpass["passband"]),
        ("rdeg_kohm",          params["lia_transconductor"]["r_deg"] / 1e3),
        ("rf_kohm",            tia["r_f"] / 1e3),
        ("f_tia_khz",          tia["f_pole"] / 1e3),
        ("out_max_v",          tia["out_max"]),
        ("out_min_v",          tia["out_min"]),
    ]


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"model bench: {missing} is not set", file=sys.stderr)
        return 2

    try:
        runs = transistor_runs(folder, header, netlist)
        params, departure = fit_blocks(folder, runs)
        cards = folder / "model_fit.spice"
        write_model_cards(cards, params)
        gain, reserve, sensor = model_runs(folder, header, cards)
        table = figures(params, departure, runs, gain, reserve, sensor)
    except (spice.SimulationError, fit.FitError, readout.ReadoutError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1

    for name, value in table:
        print(f"{name} = {value:.6g}")
    return 0
