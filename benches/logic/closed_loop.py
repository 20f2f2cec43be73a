# ----------------------------------------------------------------------------
# closed_loop.py    fujor_logic closed around the analog plant
# ----------------------------------------------------------------------------

import json
import os
import time
import traceback
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

from model.plant import HoldTableError, Plant, Tuning, hold_of

TREF         = 4e-9
PS           = 1e-12
RESET_CYCLES = 4

# bit positions in the bench's packed output
STATUS  = {"bias_en": 0, "ring_en": 1, "hold": 2, "locked": 3, "loss_of_lock": 4, "cal_fail": 5, "searching": 6,
           "output_en": 17}
BAND    = 7
MODULUS = 12
TRIM    = 18
TRACKED = ("bias_en", "ring_en", "hold", "band", "locked", "loss_of_lock", "cal_fail", "searching", "output_en",
           "trim", "hi", "lo")


def decode(word):
    fields = {name: word >> bit & 1 for name, bit in STATUS.items()}
    fields["band"] = word >> BAND & 0x1F
    fields["modulus"] = word >> MODULUS & 0x1F
    fields["trim"] = word >> TRIM & 0x7F
    return fields


def blend(first, second, share):
    """Ring table share of the way from first to second, at every control
    voltage that either table holds."""
    points = {}
    for band in range(len(first.bands)):
        levels = sorted({v for v, _ in first.bands[band]} | {v for v, _ in second.bands[band]})
        points[band] = [(v, (1 - share) * first.frequency(band, v) + share * second.frequency(band, v))
                        for v in levels]
    return Tuning(points, source=f"{first.source} to {second.source} at {share:.4f}")


# ----------------------------------------------------------------------------
# Case runner
# ----------------------------------------------------------------------------

class CaseRun:
    def __init__(self, dut, case, offset_ps):
        self.dut = dut
        self.tunings = {name: Tuning({int(band): rows for band, rows in points.items()}, source=name)
                        for name, points in case["tunings"].items()}
        self.holds = {name: hold_of(points) for name, points in case["holds"].items()}
        self.plant = Plant(self.tunings[case["tuning"]], case.get("figures"), hold=self.holds[case["hold"]])
        self.steps = case["steps"]
        self.offset_ps = offset_ps
        self.now_ps = offset_ps
        self.cycle = 0
        self.fields = None
        self.changes = {name: [] for name in TRACKED}
        self.reads, self.marks = [], {}
        self.unknown = []
        self.moduli, self.modulus_cycles, self.errors, self.vctrl = [], [], [], []

    async def at(self, t):
        target = self.offset_ps + round(t / PS)
        if target > self.now_ps:
            await Timer(target - self.now_ps, unit="ps")
            self.now_ps = target

    def sample(self):
        value = self.dut.outputs.value
        if not value.is_resolvable:
            if len(self.unknown) < 20:
                self.unknown.append([self.cycle, str(value)])
            return decode(int("".join(bit if bit == "1" else "0" for bit in str(value)), 2))
        return decode(value.to_unsigned())

    # ------------------------------------------------------------------------
    # One reference cycle
    # ------------------------------------------------------------------------
    # The logic's reference-domain outputs are read 1 ps after each rising
    # edge, and the divider word after each divider output edge, by which time
    # the logic has answered the mclk edge before it.

    async def step_cycle(self):
        plant, dut = self.plant, self.dut
        self.cycle += 1
        until = self.cycle * TREF + PS
        while True:
            kind, t = plant.next_stop(until)
            await self.at(t)
            if kind == "mclk":
                dut.div_clk.value = 1
            elif kind == "out":
                dut.div_clk.value = 0
                word = self.sample()["modulus"]
                plant.out_edge(word)
                self.moduli.append(plant.moduli[-1])
                self.modulus_cycles.append(self.cycle)
                self.errors.append(plant.phase_error())
            else:
                break

        fields = self.sample()
        plant.word = fields["modulus"]
        plant.set_controls(fields["bias_en"], fields["ring_en"], fields["hold"], fields["band"], fields["trim"])

        # The comparators are continuous, so their outputs move here, 1 ps
        # after the reference edge, inside the synchroniser model's aperture.
        fields["hi"], fields["lo"] = (int(flag) for flag in plant.window())
        dut.hi.value = fields["hi"]
        dut.lo.value = fields["lo"]
        for name in TRACKED:
            if self.fields is None or fields[name] != self.fields[name]:
                self.changes[name].append([self.cycle, fields[name]])
        self.fields = fields
        self.vctrl.append(plant.vctrl)

    # ------------------------------------------------------------------------
    # Steps
    # ------------------------------------------------------------------------

    async def write(self, address, data):
        self.dut.reg_address.value = address
        self.dut.reg_data_in.value = data
        self.dut.reg_write.value = 1
        await self.step_cycle()
        self.dut.reg_write.value = 0

    async def read(self, address, label):
        self.dut.reg_address.value = address
        await self.step_cycle()
        value = self.dut.reg_data_out.value
        self.reads.append({"label": label, "address": address, "cycle": self.cycle,
                           "value": value.to_unsigned() if value.is_resolvable else None})

    async def until(self, signal, value, cycles, label):
        for _ in range(cycles):
            await self.step_cycle()
            if self.fields[signal] == value:
                self.marks[label] = self.cycle
                return
        self.marks[label] = None

    async def run(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.div_clk.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_data_in.value = 0
        dut.hi.value = 0
        dut.lo.value = 0
        for _ in range(RESET_CYCLES):
            await self.step_cycle()
        dut.rst_n.value = 1
        self.marks["reset_release"] = self.cycle

        # The reset synchroniser holds the registers for two more edges, so
        # a write in that time would be lost.
        for _ in range(RESET_CYCLES):
            await self.step_cycle()

        for step in self.steps:
            op = step["op"]
            if op == "run":
                for _ in range(step["cycles"]):
                    await self.step_cycle()
            elif op == "until":
                await self.until(step["signal"], step["value"], step["cycles"], step["label"])
            elif op == "write":
                await self.write(step["address"], step["data"])
            elif op == "read":
                await self.read(step["address"], step["label"])
            elif op == "slip":
                self.plant.swallow()
            elif op == "retune":
                hold = self.holds[step["hold"]] if "hold" in step else None
                self.plant.retune(self.tunings[step["tuning"]], step.get("vdd"), hold)
            elif op == "ramp":
                await self.ramp(step)
            elif op == "mark":
                self.marks[step["label"]] = self.cycle
            else:
                raise ValueError(f"unknown step {op!r}")

    async def ramp(self, step):
        """Ring tables blended from one table to another in equal steps, one
        every step["every"] cycles, at the plant's supply."""
        first, second = self.tunings[step["from"]], self.tunings[step["to"]]
        count = int(step["steps"])
        if count < 1:
            raise ValueError(f"a ramp needs one step or more, got {count}")
        for index in range(1, count + 1):
            self.plant.retune(blend(first, second, index / count))
            for _ in range(int(step["every"])):
                await self.step_cycle()

    def save(self, folder, error, cpu):
        folder.mkdir(parents=True, exist_ok=True)
        np.save(folder / "moduli.npy", np.array(self.moduli, dtype=np.uint8))
        np.save(folder / "modulus_cycles.npy", np.array(self.modulus_cycles, dtype=np.int32))
        np.save(folder / "errors.npy", np.array(self.errors, dtype=float))
        np.save(folder / "vctrl.npy", np.array(self.vctrl, dtype=float))
        try:
            hold_point = self.plant.buffer.hold_point()
        except HoldTableError:
            hold_point = None
        summary = {"cycles": self.cycle, "changes": self.changes, "reads": self.reads, "marks": self.marks,
                   "unknown": self.unknown, "error": error, "cpu_s": cpu, "hold_point": hold_point}
        (folder / "result.json").write_text(json.dumps(summary))


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# Every case starts from reset with a new plant, on a reference edge, so the
# cases of one run share the simulator but nothing else.

@cocotb.test()
async def closed_loop(dut):
    cases = json.loads(Path(os.environ["FUJOR_LOGIC_CASES"]).read_text())
    results = Path(os.environ["FUJOR_LOGIC_RESULTS"])
    failed = []
    now_ps = 0
    for case in cases:
        folder = results / case["name"]
        start = time.process_time()
        error = run = None
        try:
            run = CaseRun(dut, case, now_ps - now_ps % round(TREF / PS))
            await run.run()
        except Exception:
            error = traceback.format_exc()
            failed.append(case["name"])
        if run is None:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "result.json").write_text(json.dumps({"error": error}))
        else:
            run.save(folder, error, time.process_time() - start)
            now_ps = run.now_ps
    assert not failed, f"cases stopped with an error: {failed}"
