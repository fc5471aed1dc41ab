# ----------------------------------------------------------------------
# measure.py  figures read from the model bench's simulations
# ----------------------------------------------------------------------

import math
import re

import numpy as np


class MeasureError(Exception):
    """A figure could not be read or does not make sense."""


# ======================================================================
# Numbers and files
# ======================================================================

SCALE = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6,
         'n': 1e-9, 'p': 1e-12, 'f': 1e-15, 'a': 1e-18}
NUMBER = re.compile(r'^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$')


def spice_number(text):
    """Value of a SPICE number such as 21u, 1.5e-15 or 2meg."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f'not a number: {text!r}')
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise MeasureError(f'not a finite number: {text!r}')
    return value


def printed(text, names):
    """Values printed by ngspice as 'name = value', last one of each name."""
    found = {}
    for line in text.splitlines():
        match = re.match(r'^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$', line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise MeasureError(f'{name} was not printed')
        try:
            values[name] = float(found[name])
        except ValueError:
            raise MeasureError(f'{name} is not a number: {found[name]!r}') from None
        if not math.isfinite(values[name]):
            raise MeasureError(f'{name} is not finite: {found[name]}')
    return values


def columns(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f'cannot read {path}: {error}') from None
    if len(lines) < 3:
        raise MeasureError(f'{path} holds no data')
    header = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f'{path} holds a value that is not a number') from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise MeasureError(f'{path} has rows of the wrong length or values that are not finite')
    table = {}
    for name in names:
        if name not in header:
            raise MeasureError(f'{path} has no column {name}')
        table[name] = data[:, header.index(name)]
    return table


# ======================================================================
# Capacitances of the extracted core
# ======================================================================

def subcircuit(netlist, name):
    """Element lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.split('$')[0].rstrip()
        words = line.split()
        if not words or line.lstrip().startswith('*'):
            continue
        if words[0].lower() == '.subckt' and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == '.ends':
            return lines
        if inside:
            if line.lstrip().startswith('+') and lines:
                lines[-1] += ' ' + line.lstrip()[1:]
            else:
                lines.append(line.strip())
    raise MeasureError(f'no complete subcircuit {name} in the netlist')


def mim_sizes(lines, model='cap_cmim'):
    """(w, l) of every MIM capacitor instance, in metres."""
    sizes = set()
    for line in lines:
        words = line.split()
        if words[0][0].lower() == 'x' and len(words) > 3 and words[3].lower() == model:
            sizes.add(mim_size(words))
    return sorted(sizes)


def mim_size(words):
    parameters = dict(word.lower().split('=', 1) for word in words[4:] if '=' in word)
    if 'w' not in parameters or 'l' not in parameters:
        raise MeasureError(f'MIM capacitor without w and l: {" ".join(words)}')
    return (round(spice_number(parameters['w']), 12), round(spice_number(parameters['l']), 12))


def capacitances(lines, unit_values, model='cap_cmim'):
    """Capacitance between each pair of nets, {frozenset((a, b)): farads}.

    MIM instances take their value from unit_values[(w, l)], which the
    bench simulates at the corner. Devices other than capacitors are left out.
    """
    between = {}
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == 'c' and len(words) >= 4:
            a, b, value = words[1], words[2], spice_number(words[3])
        elif kind == 'x' and len(words) > 3 and words[3].lower() == model:
            size = mim_size(words)
            if size not in unit_values:
                raise MeasureError(f'no simulated value for a MIM of {size}')
            a, b, value = words[1], words[2], unit_values[size]
        else:
            continue
        if a == b:
            continue
        pair = frozenset((a, b))
        between[pair] = between.get(pair, 0.0) + value
    return between


def node_total(between, node):
    """Every capacitance from node to any other net."""
    return sum(value for pair, value in between.items() if node in pair)


def pair(between, a, b):
    return between.get(frozenset((a, b)), 0.0)


# ======================================================================
# OTA
# ======================================================================

def open_loop(frequency, magnitude):
    """DC gain and unity-gain frequency of an open-loop magnitude response.

    A0 is the first point, which must lie on the flat part (the second
    point within 1%). GBW is the first fall through 1, interpolated on
    log-log axes.
    """
    frequency = np.asarray(frequency, float)
    magnitude = np.asarray(magnitude, float)
    if len(frequency) < 3 or len(frequency) != len(magnitude):
        raise MeasureError('open-loop response has too few points')
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise MeasureError('open-loop response holds a value that is not finite')
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
        raise MeasureError('open-loop response is not a rising frequency sweep of positive gains')
    a0 = magnitude[0]
    if a0 <= 1 or abs(magnitude[1] / a0 - 1) > 0.01:
        raise MeasureError(f'open-loop response does not start flat above 1 (A0 {a0:.4g})')
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError('open-loop gain never falls below 1')
    k = below[0]
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    gbw = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    return a0, gbw


def slew_rate(time, wave, start, window=2e-9):
    """Steepest mean slope of wave over any window after start, in V/s."""
    time = np.asarray(time, float)
    wave = np.asarray(wave, float)
    if len(time) != len(wave) or len(time) < 3 or np.any(np.diff(time) <= 0):
        raise MeasureError('transient is not a rising time sweep')
    if start + window >= time[-1] or start < time[0]:
        raise MeasureError('transient does not cover the slewing window')
    grid = np.arange(start, time[-1], window / 8)
    level = np.interp(grid, time, wave)
    slope = (level[8:] - level[:-8]) / window
    steepest = np.max(np.abs(slope))
    if steepest <= 0:
        raise MeasureError('the output did not move')
    return steepest


def admittance_capacitance(frequency, current, voltage):
    """C = Im(I/V)/(2 pi f) of a complex current drawn from a complex voltage."""
    if frequency <= 0 or voltage == 0:
        raise MeasureError('capacitance needs a positive frequency and a driven node')
    value = (current / voltage).imag / (2 * math.pi * frequency)
    if not value > 0:
        raise MeasureError(f'capacitance came out at {value:.4g} F')
    return value


# ======================================================================
# Agreement
# ======================================================================

def worst_difference(model, transistors):
    """Largest |model - transistors| and the index where it occurs."""
    model = np.asarray(model, float)
    transistors = np.asarray(transistors, float)
    if model.shape != transistors.shape or model.size == 0:
        raise MeasureError('model and transistors hold different numbers of points')
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasureError('a held output is not a finite number')
    difference = np.abs(model - transistors)
    index = int(np.argmax(difference))
    return float(difference[index]), index
