"""plarx_ctrl's reset synchronisers on the RTL, with both clocks driven edge by edge (run by
tests/logic/test_reset_sync.py). rst_n asserts with no clock edge; its release reaches the ref_clk logic on
the third rising edge after it and the fb_clk counter on the third fb edge."""
import cocotb
from cocotb.triggers import Timer

from plant import unsigned

T_BIAS = 50     # the RTL's bias settle, reference cycles
SYNC = 2        # flops in each synchroniser


async def ref_edges(dut, count):
    """`count` reference periods of 20 ns, each a rising edge then a falling one; the outputs are read 1 ns
    after each rising edge."""
    for _ in range(count):
        dut.ref_clk.value = 1
        await Timer(10, unit="ns")
        dut.ref_clk.value = 0
        await Timer(10, unit="ns")


async def fb_edges(dut, count):
    """`count` fb pulses of 2 ns high, 2 ns low, between reference edges."""
    for _ in range(count):
        dut.fb_clk.value = 1
        await Timer(2, unit="ns")
        dut.fb_clk.value = 0
        await Timer(2, unit="ns")


async def held(dut):
    """rst_n low with both clocks standing still; inputs at rest."""
    dut.standby.value = 0
    dut.spi_csn.value = 1
    dut.spi_sclk.value = 0
    dut.spi_mosi.value = 0
    dut.rst_n.value = 0
    await Timer(1, unit="ns")


def in_reset(dut):
    """The outputs and the fb counter at their reset values."""
    return (unsigned(dut.div_rst_n), unsigned(dut.pfd_rst), unsigned(dut.en_bias), unsigned(dut.lock),
            unsigned(dut.fb_bin), unsigned(dut.fb_gray)) == (0, 1, 1, 0, 0, 0)


@cocotb.test()
async def release_on_third_ref_edge(dut):
    """Bias settle counts from the third rising edge after the release, so the divider's release comes on the
    (SYNC + T_BIAS + 1)th rising edge after it: 53."""
    dut.ref_clk.value = 0
    dut.fb_clk.value = 0
    await held(dut)
    assert in_reset(dut), "not in reset with no clock edge"
    await ref_edges(dut, 4)
    assert unsigned(dut.div_rst_n) == 0
    await Timer(5, unit="ns")
    dut.rst_n.value = 1
    await Timer(5, unit="ns")
    edge = None
    for k in range(1, 70):
        dut.ref_clk.value = 1
        await Timer(1, unit="ns")
        if edge is None and unsigned(dut.div_rst_n):
            edge = k
        await Timer(9, unit="ns")
        dut.ref_clk.value = 0
        await Timer(10, unit="ns")
    dut._log.info(f"divider released on rising edge {edge} after rst_n")
    assert edge == SYNC + T_BIAS + 1, f"divider released on rising edge {edge}, not {SYNC + T_BIAS + 1}"


@cocotb.test()
async def fb_counter_on_third_fb_edge(dut):
    """The fb counter holds through two fb edges after the release and counts from the third; a new rst_n
    clears it with both clocks still, and it again holds through two fb edges."""
    dut.ref_clk.value = 0
    dut.fb_clk.value = 0
    await held(dut)
    dut.rst_n.value = 1
    await ref_edges(dut, SYNC + T_BIAS + 2)
    assert unsigned(dut.div_rst_n) == 1, "divider not released"
    assert unsigned(dut.fb_bin) == 0, "fb counter moved with no fb edge"
    await fb_edges(dut, SYNC)
    assert unsigned(dut.fb_bin) == 0, f"fb counter at {unsigned(dut.fb_bin)} after {SYNC} fb edges"
    await fb_edges(dut, 5)
    assert unsigned(dut.fb_bin) == 5 and unsigned(dut.fb_gray) == 5 ^ 2, f"fb counter at {unsigned(dut.fb_bin)}"
    await held(dut)
    assert in_reset(dut), "rst_n with both clocks still left the logic or the fb counter out of reset"
    dut.rst_n.value = 1
    await fb_edges(dut, SYNC)
    assert unsigned(dut.fb_bin) == 0, "fb counter counted an edge of its synchroniser's release"
    await fb_edges(dut, 1)
    assert unsigned(dut.fb_bin) == 1
