# ==============================================================================
# test_wake_seq.py  Self-checking cocotb testbench of the sequencer
# ==============================================================================

import os
import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

PERIOD_PS = 15625
N_RST = int(os.environ.get("SEQ_N_RST", "64"))
RESULTS = os.environ.get("SEQ_RESULTS")
REPORTED_MISMATCHES = 5


# ---------------------------------------------------------------- model

class WakeSeqModel:
    """Cycle model: edges are the rising edges of the gated clock since release."""

    def __init__(self, n_rst: int):
        self.n_rst = n_rst
        self.pd = True
        self.edges = 0
        self.gated_edges = 0

    def power_down(self) -> None:
        self.pd = True
        self.edges = 0

    def release(self) -> None:
        self.pd = False

    def clock_edge(self) -> None:
        if self.pd:
            return
        self.edges += 1
        if self.edges <= self.n_rst + 3:
            self.gated_edges += 1

    @property
    def rst(self) -> int:
        return int(self.pd or self.edges < self.n_rst + 2)

    @property
    def valid(self) -> int:
        return int(not self.pd and self.edges >= self.n_rst + 3)


# ---------------------------------------------------------------- testbench

class Bench:
    def __init__(self, dut, name: str):
        self.dut = dut
        self.name = name
        self.model = WakeSeqModel(N_RST)
        self.gated_clk = dut.dut.gated_clk
        self.gated_edges = 0
        self.checks = 0
        self.failures = 0
        self.log = dut._log

    async def start(self) -> None:
        self.dut.pd.value = 1
        self.dut.clk_raw.value = 0
        await Timer(2, "ns")
        cocotb.start_soon(self._drive_clock())
        cocotb.start_soon(self._follow_clock())
        cocotb.start_soon(self._count_gated_edges())
        cocotb.start_soon(self._sample())

    async def _drive_clock(self) -> None:
        while True:
            self.dut.clk_raw.value = 1
            await Timer(PERIOD_PS // 2, "ps")
            self.dut.clk_raw.value = 0
            await Timer(PERIOD_PS - PERIOD_PS // 2, "ps")

    async def _follow_clock(self) -> None:
        while True:
            await RisingEdge(self.dut.clk_raw)
            self.model.clock_edge()

    async def _count_gated_edges(self) -> None:
        while True:
            await RisingEdge(self.gated_clk)
            self.gated_edges += 1

    async def _sample(self) -> None:
        while True:
            await FallingEdge(self.dut.clk_raw)
            await Timer(1, "ps")
            self.check("mid-cycle")

    # pd only moves well away from a raw clock edge, so the model needs no
    # tie-break. Release while the raw clock is high gives the gated clock a
    # rising edge, which the sequencer counts as edge 1.
    async def set_pd(self, level: int) -> None:
        self.dut.pd.value = level
        await Timer(1, "ps")
        if level:
            self.model.power_down()
        else:
            self.model.release()
            if str(self.dut.clk_raw.value) == "1":
                self.model.clock_edge()
        await Timer(200, "ps")
        self.check("after pd " + ("rise" if level else "fall"))

    async def pd_pulse(self, width_ps: int) -> None:
        await self.set_pd(1)
        await Timer(max(width_ps - 201, 1), "ps")
        await self.set_pd(0)

    async def cycles(self, count: int, phase_ps: int = 3000) -> None:
        for _ in range(count):
            await RisingEdge(self.dut.clk_raw)
        await Timer(phase_ps, "ps")

    def check(self, where: str) -> None:
        self.checks += 1
        rst, valid = str(self.dut.rst.value), str(self.dut.valid.value)
        want = (str(self.model.rst), str(self.model.valid), self.model.gated_edges)
        got = (rst, valid, self.gated_edges)
        if got != want:
            self.failures += 1
            if self.failures <= REPORTED_MISMATCHES:
                self.log.error(
                    "%s: edge %d, %s: rst/valid/gated edges %s, model %s",
                    self.name, self.model.edges, where, got, want)

    def finish(self) -> None:
        self.log.info("%s: %d checks, %d failures", self.name, self.checks, self.failures)
        if RESULTS:
            with open(RESULTS, "a") as results:
                results.write(f"{self.name} {self.checks} {self.failures}\n")
        assert self.checks > 0, "no checks were made"
        assert self.failures == 0, f"{self.failures} failed checks"


def clear_of_edges(phase_ps: int) -> bool:
    phase_ps %= PERIOD_PS
    return all(abs(phase_ps - edge) > 300 for edge in (0, PERIOD_PS // 2, PERIOD_PS))


async def wait_for(signal, level: int, limit_cycles: int, bench: Bench) -> int:
    """Edge index at which signal reaches level, or -1 past the limit."""
    for _ in range(limit_cycles):
        if str(signal.value) == str(level):
            return bench.model.edges
        await FallingEdge(bench.dut.clk_raw)
    return -1


# ---------------------------------------------------------------- tests

@cocotb.test()
async def wake_from_power_down(dut):
    """Release in the low clock phase, then exact rst and valid edges."""
    bench = Bench(dut, "wake_from_power_down")
    await bench.start()
    await bench.cycles(8, phase_ps=10000)
    await bench.set_pd(0)

    rst_edge = await wait_for(dut.rst, 0, N_RST + 10, bench)
    valid_edge = await wait_for(dut.valid, 1, 10, bench)
    bench.log.info("rst falls on edge %d, valid rises on edge %d", rst_edge, valid_edge)
    for name, edge, want in (("rst", rst_edge, N_RST + 2), ("valid", valid_edge, N_RST + 3)):
        bench.checks += 1
        if edge != want:
            bench.failures += 1
            bench.log.error("%s changed on edge %d, expected %d", name, edge, want)

    await bench.cycles(20)
    bench.finish()


@cocotb.test()
async def power_down_with_clock_running(dut):
    """After valid, pd holds rst high and valid low and stops the clock."""
    bench = Bench(dut, "power_down_with_clock_running")
    await bench.start()
    await bench.cycles(3, phase_ps=10000)
    await bench.set_pd(0)
    await bench.cycles(N_RST + 8)

    await bench.set_pd(1)
    edges_before = bench.gated_edges
    await bench.cycles(40)
    bench.checks += 1
    if bench.gated_edges != edges_before:
        bench.failures += 1
        bench.log.error("gated clock toggled %d times in power-down",
                        bench.gated_edges - edges_before)

    await bench.set_pd(0)
    await bench.cycles(N_RST + 8)
    bench.finish()


@cocotb.test()
async def pd_pulse_mid_count(dut):
    """A pd pulse of a few cycles in the middle of the count restarts it."""
    bench = Bench(dut, "pd_pulse_mid_count")
    await bench.start()
    await bench.cycles(2, phase_ps=9000)
    await bench.set_pd(0)
    await bench.cycles(30, phase_ps=9000)
    await bench.pd_pulse(3 * PERIOD_PS)
    await bench.cycles(N_RST + 10)
    bench.finish()


@cocotb.test()
async def short_pd_pulses(dut):
    """Sub-cycle pd pulses in both clock phases, counting and after valid."""
    bench = Bench(dut, "short_pd_pulses")
    await bench.start()
    await bench.cycles(2, phase_ps=9000)
    await bench.set_pd(0)

    await bench.cycles(20, phase_ps=10000)
    await bench.pd_pulse(500)
    await bench.cycles(25, phase_ps=2000)
    await bench.pd_pulse(500)
    await bench.cycles(N_RST + 6, phase_ps=11000)
    await bench.pd_pulse(300)
    await bench.cycles(N_RST + 6, phase_ps=3000)
    await bench.pd_pulse(300)
    await bench.cycles(N_RST + 6)
    bench.finish()


@cocotb.test()
async def release_with_clock_high(dut):
    """Release in the high phase gives a gated edge at once."""
    bench = Bench(dut, "release_with_clock_high")
    await bench.start()
    await bench.cycles(4, phase_ps=3000)
    await bench.set_pd(0)
    await bench.cycles(N_RST + 8)
    bench.finish()


@cocotb.test()
async def random_pd_pulses(dut):
    """Fixed-seed pd pulses of random width and spacing."""
    bench = Bench(dut, "random_pd_pulses")
    generator = random.Random(41)
    await bench.start()
    await bench.cycles(2, phase_ps=9000)
    await bench.set_pd(0)
    for _ in range(16):
        while True:
            phase = generator.randint(300, PERIOD_PS - 300)
            width = generator.choice([300, 2000, PERIOD_PS, 5 * PERIOD_PS, 40 * PERIOD_PS])
            if clear_of_edges(phase) and clear_of_edges(phase + width):
                break
        await bench.cycles(generator.randint(1, N_RST + 12), phase_ps=phase)
        await bench.pd_pulse(width)
    await bench.cycles(N_RST + 8)
    bench.finish()
