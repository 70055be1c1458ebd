"""cocotb test that closes the lock and LMS loops of the lane logic around the loop model."""

import importlib
import json
import math
import os
import time
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_steps

from model.params import LaneParams

STATES = ("coarse", "fine", "acquire", "wait_data", "train", "track")
COARSE = 0
WAIT_DATA = 3
TRACK = 5
CONTROL_MASK = (1 << 19) - 1
RESET_OBSERVE = 7 | 1 << 3 | 1 << 4 | 5 << 13
MODEL_ARGS = ("data_rate_error", "seed", "band", "vc1", "temp_c", "vdd", "data_start_s")


def decode(observe):
    """Fields of the bench top's observe vector."""
    tap = (observe >> 6) & 63
    return {
        "band": observe & 7,
        "vc_preset": bool(observe >> 3 & 1),
        "vc_narrow": bool(observe >> 4 & 1),
        "fd_en": bool(observe >> 5 & 1),
        "tap": tap,
        "tap_sign": observe >> 12 & 1,
        "tap_signed": -tap if observe >> 12 & 1 else tap,
        "thr": (observe >> 13) & 63,
        "lock": observe >> 19 & 1,
        "cal_fail": observe >> 20 & 1,
        "state": (observe >> 21) & 7,
    }


class Schedule:
    """Temperature and supply interpolated linearly in a list of (time_s, temp_c, vdd) and held at
    its ends; at() is fastest when asked at rising times."""

    def __init__(self, points):
        points = [tuple(map(float, p)) for p in points]
        if not points or any(len(p) != 3 for p in points):
            raise ValueError(f"a schedule is a list of (time_s, temp_c, vdd), got {points}")
        if any(b[0] < a[0] for a, b in zip(points, points[1:])):
            raise ValueError("schedule times must not fall")
        self.points = points
        self.index = 0

    def at(self, t):
        points = self.points
        if t <= points[0][0]:
            return points[0][1], points[0][2]
        if t >= points[-1][0]:
            return points[-1][1], points[-1][2]
        if t < points[self.index][0]:
            self.index = 0
        while points[self.index + 1][0] < t:
            self.index += 1
        (t0, temp0, vdd0), (t1, temp1, vdd1) = points[self.index], points[self.index + 1]
        w = (t - t0) / (t1 - t0)
        return temp0 + w * (temp1 - temp0), vdd0 + w * (vdd1 - vdd0)


class Record:
    """What the run keeps: search segments, band and flag changes, the decimated trace."""

    def __init__(self):
        self.segments = []          # [state, band, start_s, end_s, start_word, end_word]
        self.band_history = []      # [time_us, band]
        self.cal_fail_history = []  # [time_us, value]
        self.lock_history = []      # [time_us, value]
        self.trace = {"time_us": [], "band": [], "vc1_v": [], "tap": [], "thr": [], "state": []}

    def change(self, t, word, old, new):
        if old is None or (old["state"], old["band"]) != (new["state"], new["band"]):
            if self.segments:
                self.segments[-1][3], self.segments[-1][5] = t, word
            self.segments.append([new["state"], new["band"], t, None, word, None])
        if old is None or old["band"] != new["band"]:
            self.band_history.append([t * 1e6, new["band"]])
        if old is None or old["cal_fail"] != new["cal_fail"]:
            self.cal_fail_history.append([t * 1e6, new["cal_fail"]])
        if old is None or old["lock"] != new["lock"]:
            self.lock_history.append([t * 1e6, new["lock"]])


async def run_case(dut, case):
    scenario = case["scenario"]
    params = LaneParams.from_json(case["params_json"])
    module = importlib.import_module(case.get("model", "model.loop"))
    kwargs = {key: scenario[key] for key in MODEL_ARGS if key in scenario}
    kwargs.update(scenario.get("model_args", {}))
    model = module.LoopModel(params, **kwargs)
    controls_class = module.Controls

    max_words = int(scenario.get("stop_words", 2_000_000))
    stop_s = scenario.get("stop_s")
    stop_on = scenario.get("stop_on")
    stop_retries = scenario.get("stop_retries")
    hold_s = float(scenario.get("hold_s", 0.0))
    trace_every = int(scenario.get("trace_every", 256))
    reset_words = int(scenario.get("reset_words", 8))
    schedule = Schedule(scenario["schedule"]) if scenario.get("schedule") else None
    schedule_from = scenario.get("schedule_from", "start")
    temp_step, vdd_step = scenario.get("condition_step", (0.01, 1e-4))
    rate_steps = sorted(scenario.get("rate_steps", []))
    writes = sorted(scenario.get("writes", []))
    setup_writes = [list(w) for w in scenario.get("setup_writes", [])]
    data_gaps = [list(gap) for gap in scenario.get("data_gaps", [])]

    clocks, stimulus, observe_pin = dut.clocks, dut.stimulus, dut.observe
    steps_per_s = get_sim_steps(1.0, "sec")
    record = Record()
    controls_cache = {}

    def controls_for(observe):
        key = observe & CONTROL_MASK
        controls = controls_cache.get(key)
        if controls is None:
            f = decode(key)
            controls = controls_class(band=f["band"], vc_preset=f["vc_preset"], vc_narrow=f["vc_narrow"],
                                      fd_en=f["fd_en"], tap=f["tap"], tap_sign=f["tap_sign"], thr=f["thr"])
            controls_cache[key] = controls
        return controls

    logic = dut.lane_logic

    # the port reads the retry counter whenever no write is under way
    retry_address = int(logic.registers.AddrRetries.value)
    dut.reg_addr.value = retry_address

    def snapshot():
        # the counters are still unknown before the reset reaches them, and count nothing
        value_errors, value_bits = logic.check_errors.value, logic.check_bits.value
        known = value_errors.is_resolvable and value_bits.is_resolvable
        return {"time_us": model_t * 1e6,
                "checker_errors": value_errors.to_unsigned() if known else 0,
                "checker_bits": value_bits.to_unsigned() if known else 0,
                "model_bit_errors": getattr(model, "bit_errors", None),
                "model_checked_bits": getattr(model, "checked_bits", None)}

    # reset held for a few words; the outputs are read once the reset has reached them
    cpu_start = time.process_time()
    dut.rst_n.value = 0
    clocks.value = 0
    observe = RESET_OBSERVE
    fields = decode(observe)
    controls = controls_for(observe)
    record.change(0.0, 0, None, fields)

    now = 0                  # simulator steps at the last rising edge
    half = 0                 # steps from the rising edge to the falling edge of this word
    core = 0
    model_t = 0.0
    words = 0
    condition_t = None       # time the stop condition first held
    schedule_t0 = 0.0 if schedule_from == "start" else None
    origin = None
    conditions = None
    first_lock_t = None
    first_track_t = None
    model_errors_at_lock = None
    peak_phase = 0.0
    track_words = track_phase_words = 0
    track_vc1 = track_phase = 0.0
    phase_low, phase_high = math.inf, -math.inf
    pending_write = None
    retries = 0
    last_trace = -trace_every
    stop_reason = "words"

    while words < max_words:
        # falling edge of clk_word in the middle of the word
        if half:
            await Timer(half, unit="step")
        clocks.value = core << 1
        if words == reset_words:
            dut.rst_n.value = 1
        if core:
            try:
                value = observe_pin.value.to_unsigned()
            except ValueError:
                if words > reset_words:
                    raise
                value = observe
            if value != observe:
                new = decode(value)
                record.change(model_t, words, fields, new)
                if new["lock"] and first_lock_t is None:
                    first_lock_t = model_t
                    model_errors_at_lock = getattr(model, "bit_errors", None)
                    if schedule_from == "lock":
                        schedule_t0 = model_t
                if fields["state"] == WAIT_DATA and new["state"] == COARSE:
                    retries += 1
                if new["state"] == TRACK and first_track_t is None:
                    first_track_t = model_t
                    if schedule_from == "track":
                        schedule_t0 = model_t
                observe, fields = value, new
                controls = controls_for(value)
            if pending_write is not None:
                dut.reg_write.value = 0
                dut.reg_addr.value = retry_address
                pending_write = None

        # writes held from the reset's release, ahead of any search
        if setup_writes and words > reset_words + 2 and not core and pending_write is None:
            address, data = setup_writes.pop(0)
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_write.value = 1
            pending_write = address

        # register writes and data rate steps, timed from the schedule's origin
        if schedule_t0 is not None:
            if origin is None:
                origin = snapshot()
            if writes and model_t >= schedule_t0 + writes[0][0] and not core and pending_write is None:
                _, address, data = writes.pop(0)
                dut.reg_addr.value = address
                dut.reg_wdata.value = data
                dut.reg_write.value = 1
                pending_write = address
            while rate_steps and model_t >= schedule_t0 + rate_steps[0][0]:
                error = rate_steps.pop(0)[1]
                if not hasattr(model, "set_data_rate_error"):
                    raise RuntimeError("the loop model cannot change its data rate during a run")
                model.set_data_rate_error(error)
            if schedule:
                temp, vdd = schedule.at(model_t - schedule_t0)
                if conditions is None or abs(temp - conditions[0]) >= temp_step or abs(vdd - conditions[1]) >= vdd_step:
                    model.set_conditions(temp, vdd)
                    conditions = (temp, vdd)

        # the host stops sending, from the start of the run's time
        if data_gaps and model_t >= data_gaps[0][0]:
            model.restart_data(data_gaps.pop(0)[1])

        out = model.step_word(controls)
        d, e = out.dout, out.eout
        stimulus.value = (d[0] | d[1] << 1 | d[2] << 2 | d[3] << 3 | d[4] << 4 | d[5] << 5 | d[6] << 6 | d[7] << 7
                          | e[0] << 8 | e[1] << 9 | e[2] << 10 | e[3] << 11 | bool(out.fact_up) << 12
                          | bool(out.fact_dn) << 13 | bool(out.vc_hi) << 14 | bool(out.vc_lo) << 15)
        model_t = out.time_s
        if first_track_t is not None:
            phase = out.phase_error_ui
            if abs(phase) > peak_phase:
                peak_phase = abs(phase)
            if fields["state"] == TRACK:
                track_words += 1
                track_vc1 += out.vc1_v
                if phase == phase:
                    track_phase_words += 1
                    track_phase += phase
                    phase_low, phase_high = min(phase_low, phase), max(phase_high, phase)
        if words - last_trace >= trace_every:
            last_trace = words
            trace = record.trace
            trace["time_us"].append(model_t * 1e6)
            trace["band"].append(fields["band"])
            trace["vc1_v"].append(out.vc1_v)
            trace["tap"].append(fields["tap_signed"])
            trace["thr"].append(fields["thr"])
            trace["state"].append(fields["state"])

        # rising edge at the word's end in the model's own time
        rise = int(model_t * steps_per_s + 0.5) - now
        if not half:
            rise = max(rise, 2)
        await Timer(max(rise - half, 1), unit="step")
        now += max(rise, half + 1)
        half = max((rise + 1) // 2, 1)
        core ^= 1
        clocks.value = core << 1 | 1
        words += 1

        if stop_s is not None and model_t >= stop_s:
            stop_reason = "time"
            break
        if condition_t is None and stop_on is not None:
            if (stop_on == "lock" and fields["lock"]) or (stop_on == "track" and fields["state"] == TRACK):
                condition_t = model_t
        if condition_t is None and stop_retries is not None and retries >= stop_retries:
            condition_t = model_t
        if condition_t is not None and model_t >= condition_t + hold_s:
            stop_reason = stop_on or "retries"
            break

    if record.segments:
        record.segments[-1][3], record.segments[-1][5] = model_t, words
    table = int(logic.CORE_CYCLES_PER_US.value)
    model_errors = getattr(model, "bit_errors", None)
    return {
        "words": words,
        "time_us": model_t * 1e6,
        "stop_reason": stop_reason,
        "cpu_s": time.process_time() - cpu_start,
        "lock_time_us": None if first_lock_t is None else first_lock_t * 1e6,
        "lock_time_after_data_us": None if first_lock_t is None
        else (first_lock_t - float(scenario.get("data_start_s", 0.0))) * 1e6,
        "track_time_us": None if first_track_t is None else first_track_t * 1e6,
        "dwells": [{"state": STATES[s], "band": b, "start_us": t0 * 1e6, "length_us": (t1 - t0) * 1e6,
                    "core_cycles": (w1 - w0) / 2} for s, b, t0, t1, w0, w1 in record.segments],
        "core_cycles_per_us": [int(table >> 8 * b & 255) for b in range(8)],
        "band_history": record.band_history,
        "cal_fail_history": record.cal_fail_history,
        "lock_history": record.lock_history,
        "lock_losses": sum(1 for (_, v0), (_, v1) in zip(record.lock_history, record.lock_history[1:])
                           if v0 and not v1),
        "lock_losses_register": int(logic.registers.losses.value.to_unsigned()),
        "search_retries_register": int(dut.reg_rdata.value.to_unsigned()),
        "final": {"state": STATES[fields["state"]], "band": fields["band"], "tap": fields["tap_signed"],
                  "thr": fields["thr"], "lock": fields["lock"], "cal_fail": fields["cal_fail"],
                  "cal_fail_train": int(logic.cal_fail_train.value),
                  "cal_fail_search": int(logic.cal_fail_search.value), "vc1_v": out.vc1_v},
        "checker_errors": int(logic.check_errors.value.to_unsigned()),
        "checker_bits": int(logic.check_bits.value.to_unsigned()),
        "model_bit_errors": model_errors,
        "model_checked_bits": getattr(model, "checked_bits", None),
        "model_bit_errors_locked": None if model_errors is None or model_errors_at_lock is None
        else model_errors - model_errors_at_lock,
        "peak_phase_error_ui": peak_phase if first_track_t is not None else None,
        "at_origin": origin,
        "track_words": track_words,
        "vc1_track_mean_v": track_vc1 / track_words if track_words else None,
        "phase_track_mean_ui": track_phase / track_phase_words if track_phase_words else None,
        "phase_track_pp_ui": phase_high - phase_low if track_phase_words else None,
        "trace": record.trace,
    }


@cocotb.test()
async def closed_loop(dut):
    case = json.loads(Path(os.environ["GRULOCK_CASE"]).read_text())
    result = await run_case(dut, case)
    Path(case["out_json"]).write_text(json.dumps(result))
