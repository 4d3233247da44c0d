"""Lane logic bench on the model comparators"""

import collections

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from bulrush.comparators import signed_trim
from bulrush.training import READ_CAUSES, ReadSource

CLOCK_PS = 625
PINS = 10
DQ_PINS = 8
CAUSES = ["none", "trim_range", "zq_window", "trim_watchdog", "settle_watchdog", "zq_watchdog"]

# Register addresses and control bits
CONTROL = 0x00
STATUS = 0x01
ZQ_CODE = 0x02
TRIM = 0x03
POST_WEIGHT = 0x04
LOCK_DQ = 0x0E
LOCK_DQS = 0x0F
ERROR_COUNT = 0x10
START, PRBS_ENABLE, CHECK_CLEAR = 0x01, 0x02, 0x04

# Read training registers and bits
READ_CONTROL = 0x24
READ_STATUS = 0x25
READ_REGISTERS = {"vref_start": 0x26, "min_run": 0x27, "rx_delay_code": 0x28, "vref_code": 0x29,
                  "window_first": 0x2A, "window_last": 0x2B, "vref_low": 0x2C, "vref_high": 0x2D}
READ_START, READ_MODE = 0x01, 0x02


class BenchError(RuntimeError):
    pass


class LogicBench:
    """bq_logic with its register port, its comparators and a loopback of its own DQ words."""

    def __init__(self, dut):
        self.dut = dut
        self.comparators = None
        self.word_clock = 0
        self.loopback = None
        self.read_source = None
        self.read_trace = None

    async def start(self):
        dut = self.dut

        # Drive every input to a known value, then reset
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        dut.user_word.value = 0
        dut.check_word.value = 0
        dut.trim_sense.value = 0
        dut.zq_out.value = 0
        Clock(dut.clk_1g6, CLOCK_PS, unit="ps").start()
        await self.reset()

    async def reset(self, cycles=8):
        """Hold rst_n low for some clk_1g6 cycles, then wait for the word clock to run."""
        self.dut.rst_n.value = 0
        await ClockCycles(self.dut.clk_1g6, cycles)
        self.dut.rst_n.value = 1
        await RisingEdge(self.dut.clk_word)
        await self.clock()

    async def clock(self):
        """One word clock.

        Inputs change and outputs are read at the falling edge of clk_word, to avoid racing the flops
        that take them on the rising edge."""
        await FallingEdge(self.dut.clk_word)
        self.word_clock += 1
        if self.comparators is not None:
            self.answer()
        if self.read_source is not None:
            self.send_read_words()

    def answer(self):
        dut = self.dut
        dut.trim_sense.value = int(self.comparators.sense(int(dut.trim.value), self.word_clock))
        if int(dut.zq_clk.value) or self.comparators.zq_chatter:
            dut.zq_out.value = int(self.comparators.zq_out(int(dut.zq_code.value), int(dut.zq_half.value),
                                                           int(dut.zq_swap.value), self.word_clock))

    async def write(self, address, data):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_write.value = 1
        await self.clock()
        self.dut.reg_write.value = 0

    async def read(self, address):
        """Register data, one word clock after the address."""
        self.dut.reg_addr.value = address
        await self.clock()
        return int(self.dut.reg_rdata.value)

    def outputs(self):
        dut = self.dut
        return {"ready": int(dut.ready.value), "fail": int(dut.fail.value), "cal": int(dut.cal.value),
                "trim": int(dut.trim.value), "zq_code": int(dut.zq_code.value), "zq_clk": int(dut.zq_clk.value),
                "zq_swap": int(dut.zq_swap.value), "zq_half": int(dut.zq_half.value),
                "post_weight": int(dut.post_weight.value)}

    async def bring_up(self, comparators, bound_clocks, abort_at=None):
        """Write start and answer the comparators until ready, fail, the bound, or abort_at word clocks."""
        self.comparators = comparators
        trace, last = [], None
        await self.write(CONTROL, START)
        for clock in range(bound_clocks):
            # Record the codes whenever one changes
            state = self.outputs()
            row = [clock, state["cal"], signed_trim(state["trim"]), state["zq_code"], state["zq_swap"]]
            if row[1:] != last:
                trace.append(row)
                last = row[1:]

            # Stop on ready, fail or an abort
            if state["ready"] or state["fail"]:
                return {"stopped": "done", "cal_word_clocks": clock, "trace": trace}
            if clock == abort_at:
                return {"stopped": "aborted", "cal_word_clocks": clock, "trace": trace}
            await self.clock()
        return {"stopped": "bound", "cal_word_clocks": bound_clocks, "trace": trace}

    async def read_result(self):
        status = await self.read(STATUS)
        cause = (status >> 3) & 0x7
        trim = await self.read(TRIM)
        return {"ready": bool(status & 1), "fail": bool(status & 2), "busy": bool(status & 4),
                "cause": CAUSES[cause] if cause < len(CAUSES) else f"unknown_{cause}",
                "zq_code": await self.read(ZQ_CODE), "trim": signed_trim(trim), "trim_bits": trim}

    async def weights(self, values=None):
        """Write post weights (one for every pin, or one a pin), then read all ten back."""
        if values is not None:
            values = [values] * PINS if isinstance(values, int) else list(values)
            if len(values) != PINS:
                raise BenchError(f"{len(values)} post weights for {PINS} pins")
            for pin, value in enumerate(values):
                await self.write(POST_WEIGHT + pin, value)
        read_back = [await self.read(POST_WEIGHT + pin) for pin in range(PINS)]
        port = int(self.dut.post_weight.value)
        return read_back, [(port >> (4 * pin)) & 0xF for pin in range(PINS)]

    async def checker_registers(self):
        locks = await self.read(LOCK_DQ) | (await self.read(LOCK_DQS) << 8)
        counts = []
        for pin in range(PINS):
            low = await self.read(ERROR_COUNT + 2 * pin)
            counts.append(low | (await self.read(ERROR_COUNT + 2 * pin + 1) << 8))
        return locks, counts

    def start_read_source(self, errors, seed):
        self.read_source = ReadSource(errors, seed)
        self.read_trace = []
        self.trace_origin = self.word_clock

    def stop_read_source(self):
        self.read_source = None
        self.dut.check_word.value = 0

    def send_read_words(self):
        """Answer the codes on the ports with the DRAM's words, and trace the codes and each judged code."""
        dut = self.dut
        delay_code, vref_code = int(dut.rx_delay_code.value), int(dut.vref_code.value)
        words = self.read_source.step(delay_code, vref_code)
        dut.check_word.value = sum(word << (16 * pin) for pin, word in enumerate(words))

        # Trace a code change, and whether the code held until then passed
        passed = self.judged()
        last = self.read_trace[-1] if self.read_trace else None
        if last is None or last[1:3] != [delay_code, vref_code] or passed is not None:
            self.read_trace.append([self.word_clock - self.trace_origin, delay_code, vref_code, passed])

    def judged(self):
        """Whether the code held now passes, on the clock that judges it, else None.

        The verdict is taken from the controller's own judge signals, read through the hierarchy."""
        ctrl = self.dut.ctrl
        try:
            judging, passing = int(ctrl.read_judge.value), int(ctrl.code_pass.value)
        except AttributeError:
            raise BenchError("bq_ctrl has no read_judge or code_pass to trace the judged codes") from None
        return bool(passing) if judging else None

    def read_ports(self):
        dut = self.dut
        return {"rx_delay_code": int(dut.rx_delay_code.value), "vref_code": int(dut.vref_code.value),
                "read_mode": int(dut.read_mode.value)}

    def terminated(self):
        """Whether every pin sends ones and every post weight is 0, as read mode asks."""
        dut = self.dut
        return int(dut.d8.value) == (1 << 8 * PINS) - 1 and int(dut.post_weight.value) == 0

    async def train(self, bound_clocks, stop_at=None, control=READ_START | READ_MODE):
        """Write read_start and watch read_status until done or fail, the bound, or stop_at word clocks.

        The status register is read every clock, one clock late, so a result first seen at clock k
        of the loop was reached k word clocks after read_start was taken. The trace starts afresh
        with read_start at clock 0."""
        if self.read_trace is not None:
            self.read_trace = []
            self.trace_origin = self.word_clock + 1
        await self.write(READ_CONTROL, control)
        self.dut.reg_addr.value = READ_STATUS
        terminated = True
        for clock in range(bound_clocks + 1):
            await self.clock()
            status = int(self.dut.reg_rdata.value)
            if control & READ_MODE:
                terminated &= self.terminated()
            if clock == stop_at:
                return {"stopped": "aborted", "train_word_clocks": clock, "terminated": terminated}
            if status & 0x3 and not status & 0x4:
                return {"stopped": "done", "train_word_clocks": clock, "terminated": terminated}
        return {"stopped": "bound", "train_word_clocks": bound_clocks, "terminated": terminated}

    async def read_training_result(self):
        """Read status, every read register and the ports."""
        status = await self.read(READ_STATUS)
        cause = (status >> 3) & 0x7
        result = {"done": bool(status & 1), "fail": bool(status & 2), "busy": bool(status & 4),
                  "cause": READ_CAUSES[cause] if cause < len(READ_CAUSES) else f"unknown_{cause}",
                  "window_at_end": bool(status & 0x40), "read_status": status,
                  "read_control": await self.read(READ_CONTROL)}
        registers = {name: await self.read(address) for name, address in READ_REGISTERS.items()}
        result["registers"] = registers
        result["ports"] = self.read_ports()
        result.update({name: registers[name] for name in READ_REGISTERS if name not in ("rx_delay_code", "vref_code")})
        result.update(result["ports"])
        return result

    def start_loopback(self, delay_words, errors):
        self.loopback = cocotb.start_soon(self._loop(delay_words, errors))

    def stop_loopback(self):
        self.loopback.cancel()
        self.loopback = None
        self.dut.check_word.value = 0

    async def _loop(self, delay_words, errors):
        """Rebuild each DQ word from d8 and send it back on check_word some words later.

        A planted error is (pin, bit, word), word counted from the first non-zero word on that pin."""
        dut = self.dut
        line = collections.deque([[0] * DQ_PINS] * delay_words)
        low = [0] * DQ_PINS
        first = [None] * DQ_PINS
        count = 0

        # d8 holds the low byte while clk_word is low and the high byte while it is high
        while True:
            await FallingEdge(dut.clk_1g6)
            d8 = int(dut.d8.value)
            bytes_now = [(d8 >> (8 * pin)) & 0xFF for pin in range(DQ_PINS)]
            if not int(dut.clk_word.value):
                low = bytes_now
                continue
            words = [low[pin] | (bytes_now[pin] << 8) for pin in range(DQ_PINS)]

            # Plant the errors
            for pin in range(DQ_PINS):
                if first[pin] is None and words[pin]:
                    first[pin] = count
            for pin, bit, word in errors:
                if first[pin] is not None and count - first[pin] == word:
                    words[pin] ^= 1 << bit
            count += 1

            # Send the word back through the delay line
            line.append(words)
            sent = line.popleft()
            dut.check_word.value = sum(word << (16 * pin) for pin, word in enumerate(sent))
