"""Energy, levels and Cout delay of one study bench"""

from reaxt.study import benches, sequence, waveform

FEMTO = 1e-15
PICO = 1e-12


class FigureError(Exception):
    pass


def energies(wave, supply, start, end):
    """Energy in fJ from each supply over one period: cell, drivers less the unloaded copies, load, total."""
    def drawn(name):
        return -supply * wave.integral(f"i({name})", start, end) / FEMTO

    cell = drawn("vdd")
    drivers = drawn("vddb") - drawn("vddu")
    load = drawn("vddl")
    return {"cell": cell, "drivers": drivers, "load": load, "total": cell + drivers + load}


def settled_power(wave, supply, moment):
    """Power into the cell at one moment: its supply and V times I at each input pin."""
    pins = sum(wave.at(f"v({pin})", moment) * wave.at(f"i(vp{pin})", moment) for pin in benches.INPUTS)
    return -supply * wave.at("i(vdd)", moment) + pins


def input_time(wave, before, after, supply, start, end):
    """Latest 50 % crossing of the input pins that change, each in the sense of its change."""
    times = []
    for position, pin in enumerate(benches.INPUTS):
        old, new = sequence.vector_bits(before)[position], sequence.vector_bits(after)[position]
        if old == new:
            continue
        found = [moment for moment, rising in wave.crossings(f"v({pin})", supply / 2, start, end)
                 if rising == bool(new)]
        if not found:
            raise FigureError(f"{pin} does not cross half the supply after "
                              f"{sequence.vector_name(before)} > {sequence.vector_name(after)}")
        times.append(found[0])
    return max(times) if times else None


def edge(wave, net, rising, supply, start, end):
    """Last 50 % crossing of a net within the period, or the reason that it has none."""
    final = wave.at(f"v({net})", end)
    if (final > supply / 2) != rising:
        return None, f"ends at {final:.3f} V"
    found = wave.crossings(f"v({net})", supply / 2, start, end)
    if not found:
        return None, f"starts past half the supply, ends at {final:.3f} V"
    moment, sense = found[-1]
    if sense != rising:
        raise FigureError(f"{net} ends on the far side of half the supply after a crossing the other way")
    return moment, None


def transition_record(plan, wave, index):
    """Every figure of one transition of a bench."""
    design, supply, period = plan.design, plan.corner.supply, plan.period
    before, after = plan.transitions[index]
    start = (index + 1) * period
    end = start + period
    record = {
        "from": sequence.vector_name(before),
        "to": sequence.vector_name(after),
        "energy_fJ": energies(wave, supply, start, end),
        "levels": {},
        "delay": None,
        "settled_W": settled_power(wave, supply, end),
    }

    # levels at the end of the period
    for output in design.outputs:
        bit = design.expected(after, output.name)
        level = {"expected": bit, "pin": wave.at(f"v({output.net})", end)}
        if output.reduced:
            level["restored"] = wave.at(f"v({output.restored})", end)
        record["levels"][output.name] = level

    # Cout delay where Cout changes
    old, new = design.expected(before, "Cout"), design.expected(after, "Cout")
    if old != new:
        cout = next(output for output in design.outputs if output.name == "Cout")
        launched = input_time(wave, before, after, supply, start, end)
        delay = {"sense": "rise" if new else "fall"}
        moment, reason = edge(wave, cout.net, bool(new), supply, start, end)
        delay["pin_ps"] = None if moment is None else (moment - launched) / PICO
        delay["pin_unsettled"] = reason
        if cout.reduced:
            moment, reason = edge(wave, cout.restored, not new, supply, start, end)
            delay["restored_ps"] = None if moment is None else (moment - launched) / PICO
            delay["restored_unsettled"] = reason
        record["delay"] = delay
    return record


def bench_records(plan, path):
    """Figures of every transition of a bench from its waveform file."""
    wave = waveform.read(path, ["time"] + benches.vectors(plan.design))
    try:
        return [transition_record(plan, wave, index) for index in range(len(plan.transitions))]
    except waveform.WaveformError as error:
        raise FigureError(f"{plan.name}: {error}") from None
