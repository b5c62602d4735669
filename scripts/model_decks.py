"""Decks of the model bench"""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 100.0
EDGE_NS = 1.0
REFERENCE_V = 0.3
FULL_SCALE_C = 330e-15
# Light falls on the pixel in a window that opens 80 ns before its read starts.
LIGHT_LEAD_NS = 80.0
LIGHT_WINDOW_NS = 200.0
LIGHT_EDGE_NS = 5.0
PHASES = ("reset", "reset_fine", "row_enable", "sample", "flip")
CODE_BITS = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
PARENTS = ("lc_charge_amp", "lc_sample_hold", "lc_comparator")
# first charge step, 700 ns after the weak reset opens
CHARGE_START_NS = 1500
# Solve the dark read that gives the offsets to reltol 1e-5. At the default it lies 0.75 mV above
# the same deck at 1e-5 at tt, which moves less than 0.03 mV more at a 1 ns step.
TIGHT = "reltol=1e-5"


# read phases, cycle by cycle

def read_cycles(transfer=10, sampling=4, flush=6):
    """Phases of one read, one dict a cycle.

    The defaults give the normal read of 38 cycles. transfer and sampling stretch the row's
    and the sample's windows, and flush stretches the wide reset of the flush in the hold,
    where the calibration runs its search.
    """
    hold = 9 + transfer + 1 + sampling
    length = hold + 1 + flush + 7
    return [dict(reset=c <= 1 or hold < c <= hold + flush,
                 reset_fine=c <= 7 or c > hold,
                 row_enable=9 <= c < 9 + transfer or hold < c < length - 1,
                 sample=hold - sampling <= c < hold,
                 flip=c >= hold)
            for c in range(length)]


def flush_cycles():
    """A flush with the sample-and-hold parked, ending as a read's flush does."""
    closed = dict(reset=True, reset_fine=True, row_enable=True, sample=False, flip=False)
    frozen = dict(closed, reset=False)
    return [closed] * 4 + [frozen] * 6 + [dict(frozen, row_enable=False)]


class Sequence:
    """Cycles of phases, trim code and light, and the times that the measures need."""

    def __init__(self, code=32, half=True):
        self.cycles = []
        self.codes = []
        self.lights = []
        self.code = code
        self.half = half
        self.marks = {}

    def add(self, cycles, name=None, charge=0.0):
        if name:
            self.marks[name] = len(self.cycles)
        if charge:
            self.lights.append((len(self.cycles) * PERIOD_NS - LIGHT_LEAD_NS, charge))
        self.cycles += [dict(cycle) for cycle in cycles]
        self.codes += [(self.code, self.half)] * len(cycles)

    def set_code(self, cycle, code):
        """Apply a code from a cycle on, to the end of the sequence."""
        for index in range(cycle, len(self.codes)):
            self.codes[index] = (code, self.codes[index][1])

    def time_ns(self, name, cycles=0.0):
        return (self.marks[name] + cycles) * PERIOD_NS

    @property
    def stop_ns(self):
        return len(self.cycles) * PERIOD_NS

    def levels(self):
        """Logic level of every phase and code bit, cycle by cycle."""
        signals = {name: [cycle[name] for cycle in self.cycles] for name in PHASES}
        for bit, name in enumerate(CODE_BITS):
            signals[name] = [bool(code >> (5 - bit) & 1) for code, _ in self.codes]
        signals["half"] = [half for _, half in self.codes]
        return signals


def pwl(levels, high):
    """PWL text of a logic signal that changes at cycle boundaries with 1 ns edges."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * PERIOD_NS
            points += [(start, levels[index - 1]), (start + EDGE_NS, levels[index])]
    return " ".join(f"{t:g}n {high if level else 0:g}" for t, level in points)


def light_pwl(lights):
    """Photocurrent pulses, each carrying exactly its charge through its trapezoid."""
    points = ["0 0"]
    for start, charge in lights:
        current = charge / ((LIGHT_WINDOW_NS - LIGHT_EDGE_NS) * 1e-9)
        for t, value in ((start, 0), (start + LIGHT_EDGE_NS, current),
                         (start + LIGHT_WINDOW_NS - LIGHT_EDGE_NS, current), (start + LIGHT_WINDOW_NS, 0)):
            points.append(f"{t:g}n {value:.6g}")
    return " ".join(points)


def driven(signals, vdd):
    """Sources of the logic signals, each through a kit buffer on the channel's supply."""
    lines = []
    for name, levels in signals.items():
        lines.append(f"v{name} {name}_source 0 pwl({pwl(levels, vdd)})")
        lines.append(f"xbuffer_{name} {name}_source 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


# common parts

def head(settings, title, parents=PARENTS):
    includes = [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], ROOT / "benches" / "fixture.spice"]
    includes += [ROOT / "circuits" / f"{name}.spice" for name in parents]
    return "\n".join([f"* {title}", *(f".include {path}" for path in includes)]) + "\n"


def supplies(vdd, reference=f"{REFERENCE_V:g}"):
    return f"""vsupply supply 0 {vdd:g}
rsupply supply vdd 1
vreference reference 0 {reference}
rreference reference vref 20
"""


def bias(used):
    """The bias block, with a consumer diode on each output that the deck does not use."""
    loads = {
        "ibias_ca": "w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "ibias_sh": "w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "ibias_comparator": "w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "ibias_dac": "w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    }
    lines = ["xbias vdd 0 ibias_ca ibias_sh ibias_comparator ibias_dac 0 lc_bias"]
    lines += [f"xload_{net[6:]} {net} {net} vdd vdd sky130_fd_pr__pfet_01v8_lvt {size}"
              for net, size in loads.items() if net not in used]
    lines += [f"cwire_{net} {net} 0 15f" for net in loads]
    return "\n".join(lines) + "\n"


def control(body, options=""):
    # Solve with KLU, about a third faster than the default sparse solver on these transients.
    return f"""
.options klu {options}
.control
set num_threads=1
{body}
.endc
.end
"""


def waves(name, signals):
    vectors = " ".join(signal if "(" in signal else f"v({signal})" for signal in signals)
    return f"""set wr_singlescale
set wr_vecnames
set wr_precision=9
wrdata {name} {vectors}"""


READ_CHAIN = """xcharge_amp column_near ca_out vref reset reset_fine ibias_ca vdd 0 lc_charge_amp
xsample_hold ca_out out vref vtrim sample flip ibias_sh vdd 0 lc_sample_hold
cwire_ca_out ca_out 0 20f
cwire_column column_near 0 5f
xpixel pixel column_far row_enable 0 tb_pixel
xcolumn column_near column_far 0 tb_column
xline out out_far 0 tb_output_line
"""


# block simulations

def gains_deck(settings, ca_levels, sh_levels, rail_current_a):
    """Open-loop gain of each amplifier at output levels set through a slow DC path, and each output's rails.

    The charge amplifier reads with the pixel attached and its sample-and-hold load sampling;
    the sample-and-hold holds, fed from its input source. At 1 Hz the DC path sets the
    operating point and the gain is the amplifier's own, output over differential input.
    The two amplifiers share no net, so one analysis serves both.
    """
    vdd = settings["vdd"]
    circuit = head(settings, "amplifier gains against output level") + f"""
vsupply vdd 0 {vdd:g}
vreference vref 0 dc {REFERENCE_V:g} ac 1
vtrim vtrim 0 dc {REFERENCE_V:g} ac 1
vhigh high 0 {vdd:g}
vlow low 0 0
xbuffer_low low 0 0 vdd vdd phase_low sky130_fd_sc_hd__buf_2
xbuffer_high high 0 0 vdd vdd phase_high sky130_fd_sc_hd__buf_2

* charge amplifier in the read, its sample-and-hold load sampling
xbias_ca vdd 0 ibias_ca ibias_ca_load ibias_ca_comparator ibias_ca_dac 0 lc_bias
xload_ca_comparator ibias_ca_comparator ibias_ca_comparator vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ca_dac ibias_ca_dac ibias_ca_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcharge_amp column_near ca_out vref phase_low phase_low ibias_ca vdd 0 lc_charge_amp
xload_sample_hold ca_out load_line vref vref phase_high phase_low ibias_ca_load vdd 0 lc_sample_hold
cwire_ca_out ca_out 0 20f
xpixel pixel column_far phase_high 0 tb_pixel
xcolumn column_near column_far 0 tb_column
xload_line load_line load_line_far 0 tb_output_line
rhold_ca column_near ca_out 100meg
ilevel_ca column_near 0 dc 0

* sample-and-hold in the hold, its input from the charge amplifier's level through 1 kohm
xbias_sh vdd 0 ibias_sh_ca ibias_sh ibias_sh_comparator ibias_sh_dac 0 lc_bias
xload_sh_ca ibias_sh_ca ibias_sh_ca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_sh_comparator ibias_sh_comparator ibias_sh_comparator vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_sh_dac ibias_sh_dac ibias_sh_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vinput input_source 0 {REFERENCE_V:g}
rinput input_source sh_in 1k
xsample_hold sh_in line vref vtrim phase_low phase_high ibias_sh vdd 0 lc_sample_hold
cwire_vtrim vtrim 0 10f
xline line line_far 0 tb_output_line
rhold_sh line xsample_hold.top 1G
ilevel_sh xsample_hold.top 0 dc 0
"""
    steps = []
    count = max(len(ca_levels), len(sh_levels))
    for index in range(count):
        ca = ca_levels[min(index, len(ca_levels) - 1)]
        sh = sh_levels[min(index, len(sh_levels) - 1)]
        steps.append(f"""alter ilevel_ca dc = {(ca - REFERENCE_V) / 100e6:.6g}
alter ilevel_sh dc = {(sh - REFERENCE_V) / 1e9:.6g}
ac lin 1 1 1
let ca_level_{index} = op1.ca_out
let sh_level_{index} = op1.line
let ca_gain_{index} = abs(v(ca_out)/(v(vref) - v(column_near)))
let sh_gain_{index} = abs(v(xsample_hold.drive)/(v(xsample_hold.follow) - v(xsample_hold.inn)))
print ca_level_{index} sh_level_{index} ca_gain_{index} sh_gain_{index}
destroy all""")
    for side, sign in (("low", -1), ("high", 1)):
        steps.append(f"""alter ilevel_ca dc = {sign * rail_current_a:.6g}
alter ilevel_sh dc = {sign * rail_current_a / 10:.6g}
op
let ca_{side} = v(ca_out)
let out_{side} = v(line)
print ca_{side} out_{side}
destroy all""")
    # Keep the operating point that each ac analysis solves, for the levels.
    return circuit + control("option keepopinfo\nsave ca_out line column_near vref vtrim xsample_hold.drive "
                             "xsample_hold.follow xsample_hold.inn\n" + "\n".join(steps))


def pixel_deck(settings, full_charge_c):
    """The bench's pixel: its capacitance and leakage at vref, and the charge it holds when overexposed.

    For the last, the row connects the pixel to a source at vref through the column's 2 kohm,
    opens while the light falls, and closes again, and the source's charge is the pixel's.
    """
    vdd = settings["vdd"]
    current = full_charge_c / ((LIGHT_WINDOW_NS - LIGHT_EDGE_NS) * 1e-9)
    return head(settings, "pixel", parents=()) + f"""
vsupply vdd 0 {vdd:g}
vpixel pixel_at 0 dc {REFERENCE_V:g} ac 1
vcolumn_at column_at 0 {REFERENCE_V:g}
vrow_off row_off 0 0
xpixel_at pixel_at column_at row_off 0 tb_pixel

vcolumn column_source 0 {REFERENCE_V:g}
rcolumn column_source column 2k
vrow row_source 0 pwl(0 {vdd:g} 100n {vdd:g} 101n 0 600n 0 601n {vdd:g})
xbuffer_row row_source 0 0 vdd vdd row_enable sky130_fd_sc_hd__buf_2
xpixel pixel column row_enable 0 tb_pixel
ilight pixel 0 pwl(0 0 200n 0 205n {current:.6g} 395n {current:.6g} 400n 0)
""" + control(f"""save pixel_at column pixel vcolumn#branch vpixel#branch
op
let pixel_leakage = -i(vpixel)
print pixel_leakage
ac lin 1 100k 100k
let pixel_cap = abs(imag(i(vpixel)))/(2*pi*100e3)
print pixel_cap
tran 1n 2.6u 0 5n
meas tran charge_back integ i(vcolumn) from=601n to=2.6u
let pixel_held = -charge_back
print pixel_held
meas tran pixel_low min v(pixel) from=200n to=600n
print pixel_low""")


def charge_deck(settings, charge_c, steps, reference_step_v):
    """Charge steps into the charge amplifier's summing node, then a step of vref, both resets open.

    The row stays open, so the pixel adds no leakage. Each step has 1 us to settle.
    """
    vdd = settings["vdd"]
    sequence = Sequence()
    opened = dict(reset=False, reset_fine=False, row_enable=False, sample=False, flip=False)
    sequence.add([dict(opened, reset=True, reset_fine=True, row_enable=True),
                  dict(opened, reset=True, reset_fine=True)] + [dict(opened, reset_fine=True)] * 6
                 + [opened] * (7 + 10 * (steps + 1)))
    signals = {name: values for name, values in sequence.levels().items() if name in PHASES}
    current = charge_c / steps / 99e-9
    points = ["0 0"]
    for step in range(steps):
        start = CHARGE_START_NS + 1000 * step
        points.append(f"{start}n 0 {start + 1}n {current:.6g} {start + 99}n {current:.6g} {start + 100}n 0")
    step_ns = CHARGE_START_NS + 1000 * steps
    reference = (f"pwl(0 {REFERENCE_V:g} {step_ns}n {REFERENCE_V:g} {step_ns + 1}n "
                 f"{REFERENCE_V + reference_step_v:g})")
    circuit = head(settings, "charge amplifier charge gain") + supplies(vdd, reference) + bias(
        ["ibias_ca", "ibias_sh"]) + READ_CHAIN + f"""vtrim_source vtrim 0 {REFERENCE_V:g}
icharge column_near 0 pwl({" ".join(points)})
{driven(signals, vdd)}
"""
    return circuit + control(f"""save ca_out vref
tran 1n {sequence.stop_ns:g}n 0 5n
{waves("charge_waves.txt", ["ca_out", "vref"])}""")


def dac_deck(settings):
    """vtrim - vref at every code with the half cell off, then at code 32 with it on.

    A DC sweep of the code, decoded into the bits ahead of their kit buffers, starts each
    point from the last one's solution.
    """
    vdd = settings["vdd"]
    circuit = head(settings, "trim DAC codes", parents=()) + supplies(vdd) + bias(["ibias_dac"]) + f"""
xtrim_dac vref vtrim trim5 trim4 trim3 trim2 trim1 trim0 half ibias_dac vdd 0 lc_trim_dac
cwire_vtrim vtrim 0 10f
vcode code 0 0
vhalf half_source 0 0
xbuffer_half half_source 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
"""
    for bit, name in enumerate(CODE_BITS):
        weight = 2 ** (5 - bit)
        circuit += (f"b{name} {name}_source 0 v = {vdd:g}*(floor(v(code)/{weight} + 1e-3)"
                    f" - 2*floor(v(code)/{2 * weight} + 1e-3))\n"
                    f"xbuffer_{name} {name}_source 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2\n")
    prints = "\n".join(f"let shift_{code} = v(vtrim)[{code}] - v(vref)[{code}]\nprint shift_{code}"
                       for code in range(64))
    return circuit + control(f"""save vtrim vref
dc vcode 0 63 1
{prints}
destroy all
alter vcode dc = 32
alter vhalf dc = {vdd:g}
op
let shift_half = v(vtrim) - v(vref)
print shift_half""")


def comparator_deck(settings, span_v, steps):
    """Trip point of the comparator after auto-zero, by bisection over span_v each way.

    Each trial enables and auto-zeroes the comparator, then strobes it with the line at the
    trial level above vref. The line is driven through the sample-and-hold's 10 kohm.
    """
    vdd = settings["vdd"]
    circuit = head(settings, "comparator trip point", parents=("lc_comparator",)) + supplies(vdd) + \
        bias(["ibias_comparator"]) + f"""
.param level=0
vline line_source 0 {{{REFERENCE_V:g} + level}}
rline line_source line 10k
xline line line_far 0 tb_output_line
xcomparator line vref autozero strobe comparator_enable decision ibias_comparator vdd 0 lc_comparator
cdecision decision 0 5f
venable enable_source 0 pwl(0 0 0.3u 0 0.301u {vdd:g})
vautozero autozero_source 0 pwl(0 0 0.3u 0 0.301u {vdd:g} 1.5u {vdd:g} 1.501u 0)
* The first strobe settles the hold latch, whose operating point is metastable.
vstrobe strobe_source 0 pwl(0 0 50n 0 51n {vdd:g} 100n {vdd:g} 101n 0 2.4u 0 2.401u {vdd:g} 2.45u {vdd:g} 2.451u 0)
xbuffer_enable enable_source 0 0 vdd vdd comparator_enable sky130_fd_sc_hd__buf_2
xbuffer_autozero autozero_source 0 0 vdd vdd autozero sky130_fd_sc_hd__buf_2
xbuffer_strobe strobe_source 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* Tighten the tolerances, because the default reltol moves the stored charge by hundreds
* of microvolts and lets the latch decide on numerical error.
.options reltol=1e-5 vntol=1e-8 abstol=1e-14
"""
    return circuit + control(f"""save decision
set low = -{span_v:g}
set high = {span_v:g}
repeat {steps}
  let trial = ($low + $high) / 2
  alterparam level = $&trial
  reset
  tran 0.2n 2.5u 0 1n
  let final = v(decision)[length(v(decision)) - 1]
  if final > {vdd / 2:g}
    set high = "$&trial"
  else
    set low = "$&trial"
  end
  destroy all
end
let trip_low = $low
let trip_high = $high
print trip_low trip_high""")


# code changes in the hold of the stretched dark read, by its cycle
READ_CHAIN_CHANGES = ((80, 31), (87, 47), (94, 48))


def read_chain_sequence():
    """Dark and 1 V reads, normal and with row_enable and sample stretched four times.

    The stretched dark read holds for three more search steps, in which the code moves
    from 32 to 31, 47 and 48, each for 7 cycles, while the pixel is flushed.
    """
    sequence = Sequence()
    sequence.add(flush_cycles())
    sequence.add(read_cycles(), "dark")
    sequence.add(read_cycles(), "read", charge=300e-15)
    sequence.add(read_cycles(transfer=40, sampling=16, flush=27), "dark_long")
    sequence.add(read_cycles(transfer=40, sampling=16), "read_long", charge=300e-15)
    start = sequence.marks["dark_long"]
    for cycle, code in READ_CHAIN_CHANGES:
        sequence.set_code(start + cycle, code)
    sequence.set_code(sequence.marks["read_long"], 32)
    return sequence



def dark_sequence():
    """A flush, then one normal dark read."""
    sequence = Sequence()
    sequence.add(flush_cycles())
    sequence.add(read_cycles(), "dark")
    return sequence


def read_chain_deck(settings, sequence, waves_name="chain_waves.txt", options=""):
    """Charge amplifier, sample-and-hold and trim DAC over the reads of a sequence."""
    vdd = settings["vdd"]
    circuit = head(settings, "read chain") + supplies(vdd) + bias(["ibias_ca", "ibias_sh", "ibias_dac"]) + \
        READ_CHAIN + f"""xtrim_dac vref vtrim trim5 trim4 trim3 trim2 trim1 trim0 half ibias_dac vdd 0 lc_trim_dac
cwire_vtrim vtrim 0 10f
{driven(sequence.levels(), vdd)}
ilight pixel 0 pwl({light_pwl(sequence.lights)})
"""
    return circuit + control(f"""save out ca_out vtrim vref
tran 2n {sequence.stop_ns:g}n 0 5n
{waves(waves_name, ["out", "ca_out", "vtrim", "vref"])}""", options)


# whole channel

SWEEP_FRACTIONS = (0.0, 0.25, 0.5, 0.75, 1.0)


def sweep_charges():
    return [fraction * FULL_SCALE_C for fraction in SWEEP_FRACTIONS]


def sweep_sequence(charges):
    """A flush, then back-to-back normal reads, one for each charge."""
    sequence = Sequence()
    sequence.add(flush_cycles())
    for index, charge in enumerate(charges):
        sequence.add(read_cycles(), f"read_{index}", charge=charge)
    return sequence


def sweep_deck(settings, sequence, charges):
    """The whole channel in the reads of sweep_sequence, the trim code held at 32 with the half cell on."""
    vdd = settings["vdd"]
    signals = sequence.levels()
    circuit = head(settings, "whole channel read sweep", parents=(*PARENTS, "lc_channel")) + supplies(vdd) + f"""
{driven(signals, vdd)}
* comparator off, one early strobe to settle its latch
vcomparator_off comparator_off 0 0
xbuffer_autozero comparator_off 0 0 vdd vdd autozero sky130_fd_sc_hd__buf_2
xbuffer_comparator_enable comparator_off 0 0 vdd vdd comparator_enable sky130_fd_sc_hd__buf_2
vstrobe strobe_source 0 pwl(0 0 50n 0 51n {vdd:g} 100n {vdd:g} 101n 0)
xbuffer_strobe strobe_source 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xchannel vdd 0 vref column_near out reset reset_fine sample flip autozero strobe comparator_enable
+ trim5 trim4 trim3 trim2 trim1 trim0 half decision 0 lc_channel
cdecision decision 0 5f
xpixel pixel column_far row_enable 0 tb_pixel
xcolumn column_near column_far 0 tb_column
xline out out_far 0 tb_output_line
ilight pixel 0 pwl({light_pwl(sequence.lights)})
"""
    measures = []
    for index, charge in enumerate(charges):
        time_ns = sequence.time_ns(f"read_{index}", 37.5)
        measures.append(f"""meas tran out_{index} find v(out) at={time_ns:g}n
meas tran vref_{index} find v(vref) at={time_ns:g}n
echo "sweep read {index} charge_fc {charge * 1e15:.4f} out_v $&out_{index} vref_v $&vref_{index}\"""")
    return circuit + control(f"""save out vref
tran 2n {sequence.stop_ns:g}n 0 5n
""" + "\n".join(measures))


# wake from power_down

WAKE_CURRENTS = ("i(vca)", "i(vsh)", "i(vcomparator)", "i(vdac)")


def wake_deck(settings, stop_us):
    """The bias block from the zero-current state with the supply present, each output into the block it feeds.

    power_down leaves every branch of the bias without current, so the wake starts where
    the restart bench starts.
    """
    vdd = settings["vdd"]
    circuit = head(settings, "bias wake", parents=("lc_comparator",)) + f"""
vsupply vdd 0 {vdd:g}
vreference reference 0 {REFERENCE_V:g}
rreference reference vref 20
xbias vdd 0 ca sh comparator dac 0 lc_bias
vca ca ca_load 0
vsh sh sh_load 0
vcomparator comparator comparator_load 0
vdac dac dac_load 0
xloads vref ca_load sh_load comparator_load dac_load vdd 0 tb_bias_loads

* core and cascode gates off, start-up sense discharged, every load's bias input at the supply
.ic v(xbias.nref)=0 v(xbias.pcore)={vdd:g} v(xbias.ncas)=0 v(xbias.nstack)=0 v(xbias.kick)=0
+ v(xbias.dca)=0 v(xbias.dsh)=0 v(xbias.dcomparator)=0 v(xbias.ddac)=0
+ v(ca)={vdd:g} v(sh)={vdd:g} v(comparator)={vdd:g} v(dac)={vdd:g}
+ v(ca_load)={vdd:g} v(sh_load)={vdd:g} v(comparator_load)={vdd:g} v(dac_load)={vdd:g}
.options method=gear
"""
    return circuit + f"""
.control
set num_threads=1
save {" ".join(WAKE_CURRENTS)}
tran 2n {stop_us:g}u 0 20n uic
{waves("wake_waves.txt", WAKE_CURRENTS)}
.endc
.end
"""


# comparator noise

PREAMP_STAGES = ("stage2_p", "stage2_n", "stage3_p", "stage3_n", "stage4_p", "stage4_n")


def preamp_noise_deck(settings, dc_path_siemens, points_per_decade, low_hz, high_hz):
    """The comparator's preamplifier amplifying after auto-zero, into the latch held in reset.

    The storage capacitors leave each later stage's input without a DC path once the clamps
    open, so a noiseless conductance to the clamps' reference, which exists only in the
    estimate, sets the operating point that .noise solves. The gain comes from an ac
    analysis of the same circuit.
    """
    vdd = settings["vdd"]
    paths = "\n".join(f"gestimate_{node} xpreamp.{node} vref xpreamp.{node} vref {dc_path_siemens:.6g}"
                      for node in PREAMP_STAGES)
    circuit = head(settings, "comparator preamplifier noise", parents=()) + f"""
vsupply vdd 0 {vdd:g}
vreference vref 0 {REFERENCE_V:g}
vinput input 0 dc {REFERENCE_V:g} ac 1
""" + bias(["ibias_comparator"]) + f"""xpreamp input vref outp outn 0 vdd ibias_comparator vdd 0 lc_preamp
xlatch outp outn 0 decision vdd 0 lc_latch
cdecision decision 0 5f
{paths}
"""
    levels = ("outp", "outn", "xpreamp.stage2_p", "xpreamp.stage4_p")
    prints = "\n".join(f"let level_{index} = v({node})\nprint level_{index}" for index, node in enumerate(levels))
    return circuit + f"""
.control
set num_threads=1
op
{prints}
ac dec {points_per_decade} {low_hz:g} {high_hz:g}
let preamp_gain = vecmax(abs(v(outp) - v(outn)))
print preamp_gain
destroy all
noise v(outp,outn) vinput dec {points_per_decade} {low_hz:g} {high_hz:g}
setplot noise1
wrdata preamp_spectrum.txt onoise_spectrum
.endc
.end
""", levels
