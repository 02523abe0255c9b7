"""cocotb side of the logic bench: drives the plant's pins, reads the logic, keeps the checks."""

import json
from pathlib import Path

from cocotb.triggers import ReadOnly, Timer

OUTPUTS = ("bias_en", "fast", "hold", "cp_en", "pfd_clear", "band", "trim", "p", "locked")
STATUS = 1
P_SETTLE = 1000        # p must change within 1 ns of ck_div rising


class Checks:
    """Named assertions, each with the number of times it was evaluated and failed."""

    def __init__(self, log=None):
        self.table = {}
        self.notes = {}
        self.log = log
        self.cases = []

    def check(self, name, ok, detail=""):
        row = self.table.setdefault(name, {"count": 0, "failures": 0, "first": ""})
        row["count"] += 1
        if not ok:
            row["failures"] += 1
            if not row["first"]:
                row["first"] = str(detail)
                if self.log:
                    self.log.warning("check %s failed: %s", name, detail)
        return ok

    def finish_case(self, case, path):
        """Record CASE as complete and rewrite the results file."""
        self.cases.append(case)
        Path(path).write_text(json.dumps({"cases": self.cases, "checks": self.table, "notes": self.notes},
                                         indent=1))


class Harness:
    """One run of the logic from reset against one plant, starting at the present time.

    Pins of the plant and of the register port are written right after each wake-up,
    and the logic's outputs are read once it has settled at that time, so the plant
    sees every output change at the time it happened.
    """

    def __init__(self, dut, plant, checks, case):
        self.dut = dut
        self.plant = plant
        self.checks = checks
        self.case = case
        self.outputs = {}
        self.status = 0
        self.history = {name: [] for name in OUTPUTS + ("status",)}
        self.bus = dict(rst_n=0, reg_addr=STATUS, reg_wdata=0, reg_we=0)
        self.written = {}
        self.bus_changed_at = plant.now
        self.unknown = []
        self.last_ref_rise = None
        self.observers = []
        self.handles = {name: getattr(dut, name) for name in OUTPUTS + ("reg_rdata",)}
        self.simulated = plant.now

    def check(self, name, ok, detail=""):
        return self.checks.check(f"{self.case}.{name}", ok, detail)

    def note(self, name, value):
        """A figure worth reading beside the checks; it gates nothing."""
        self.checks.notes.setdefault(f"{self.case}.{name}", []).append(value)

    # pins
    def _drive(self):
        wanted = dict(self.plant.pins)
        wanted.update(self.bus)
        changed = {name: value for name, value in wanted.items() if self.written.get(name) != value}
        for name, value in changed.items():
            getattr(self.dut, name).value = value
        self.written.update(changed)
        if any(name in self.bus for name in changed):
            self.bus_changed_at = self.plant.now
        return changed

    def _sample(self):
        t = self.plant.now
        values = {}
        for name in OUTPUTS + ("reg_rdata",):
            # The simulator's bit string is read directly, because building a LogicArray
            # for every read took a third of the bench's time.
            bits = self.handles[name]._handle.get_signal_val_binstr()
            if bits.strip("01"):
                if self.bus["rst_n"]:
                    self.unknown.append((t, name, bits))
                values[name] = 0
            else:
                values[name] = int(bits, 2)
        rdata = values.pop("reg_rdata")
        for name, value in values.items():
            if self.outputs.get(name) != value:
                self.history[name].append((t, value))
        if "p" in self.outputs and values["p"] != self.outputs["p"] and self.bus["rst_n"]:
            rises = self.plant.div_rises
            late = t - rises[-1] if rises else None
            self.check("p_changes_after_ck_div_rise", late is not None and late <= P_SETTLE,
                       f"p changed to {values['p']} at {t} ps, {late} ps after ck_div rose")
        self.outputs = values
        if self.written.get("reg_addr") == STATUS and self.bus_changed_at < t and rdata != self.status:
            self.status = rdata
            self.history["status"].append((t, rdata))
        self.plant.set_inputs(t, {name: values[name] for name in OUTPUTS if name != "locked"})
        for observer in self.observers:
            observer(self)

    def _pending(self):
        wanted = dict(self.plant.pins, **self.bus)
        return any(self.written.get(name) != value for name, value in wanted.items())

    async def tick(self, until=None):
        """Fire the plant's events up to the next one that moves a pin, and read the logic.

        Events that move no pin (the PFD's reset, the divider's load) cannot change the
        logic, so they run without the simulator, but never past UNTIL.
        """
        plant = self.plant
        before = plant.pins["ref_clk"]
        if self._pending():
            t = plant.now + 1
            plant.step(t)
        else:
            while True:
                t = plant.next_time()
                if plant.step(t) or (until is not None and t >= until):
                    break
        await Timer(t - self.simulated, "ps")
        self.simulated = t
        if plant.pins["ref_clk"] and not before:
            self.last_ref_rise = t
        if self._drive() or not self.outputs:
            await ReadOnly()
            self._sample()

    # running
    async def run_for(self, ps):
        stop = self.plant.now + ps
        while self.plant.now < stop:
            await self.tick(stop)

    async def run_until(self, predicate, limit_ps):
        """Run until PREDICATE(self) holds; returns the time or None at the limit."""
        stop = self.plant.now + limit_ps
        while self.plant.now < stop:
            await self.tick(stop)
            if predicate(self):
                return self.plant.now
        return None

    async def ref_cycles(self, n):
        await self.run_for(n * self.plant.reference.period)

    async def _through_ref_edge(self):
        """Run until a ref_clk rising edge after the last bus change has been applied."""
        start = self.bus_changed_at
        while True:
            await self.tick()
            if self.last_ref_rise is not None and self.last_ref_rise > start:
                return

    async def reset(self, cycles=4):
        self.bus["rst_n"] = 0
        await self.tick()
        await self.ref_cycles(cycles)
        self.bus["rst_n"] = 1
        await self.tick()

    async def write(self, addr, data):
        self.bus.update(reg_addr=addr, reg_wdata=data, reg_we=1)
        await self.tick()
        await self._through_ref_edge()
        self.bus.update(reg_addr=STATUS, reg_we=0)
        await self.tick()

    async def read(self, addr):
        self.bus.update(reg_addr=addr, reg_we=0)
        await self.tick()
        await self._through_ref_edge()
        await self.tick()
        value = int(self.dut.reg_rdata.value)
        self.bus.update(reg_addr=STATUS)
        await self.tick()
        return value

    # views
    @property
    def locked(self):
        return self.outputs.get("locked", 0)

    def status_bit(self, bit):
        return (self.status >> bit) & 1

    def first_change(self, name, value=None, after=0):
        for t, v in self.history[name]:
            if t > after and (value is None or v == value):
                return t
        return None

    def finish(self):
        self.check("outputs_known_after_reset", not self.unknown,
                   f"{len(self.unknown)} unknown samples, first {self.unknown[:1]}")

