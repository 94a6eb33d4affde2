"""Loop model of the modulator."""

import dataclasses

import numpy as np
from scipy.linalg import expm

from . import measure

CLOCK = 20.48e6
PERIOD = 1 / CLOCK
BAND = 80e3
FULL_SCALE = 1.0
TONE = 10e3
TONE_DBFS = -6.0
SNDR_CYCLES = 65536
FIRST_CYCLE = 32
WINDOW = 256
SUBSTEPS = 32
REFINE = 8
CHUNK = 4096
SEED = 20480

# Half-circuit nodes, each integrator in its inverting form
# x1 is vgn of integrator1 and y1 is v1p; x2 is vgp of integrator2, z2 the node between Rz and C2,
# and y2 is v2n. Every voltage is one side's deviation from the common mode, so v1 = 2*y1 and
# v2 = -2*y2 differentially, and the input reaches x1 through Rin as u = -vin/2. f1 and f2 carry
# each OTA's current through its second pole, on a 1 S scale, so that f = gm*x at DC.
X1, Y1, X2, Z2, Y2, F1, F2 = range(7)
NODES = 7

# Input columns of the state equations
U, DAC, SLEW1, SLEW2 = range(4)


class ModelError(ValueError):
    """Block data or parameters that the model can't use."""


@dataclasses.dataclass(frozen=True)
class Blocks:
    """Block parameters of one corner, per side of the differential circuit."""

    r_in: float           # input resistor of integrator1 (Ohm)
    c1: float             # integrating capacitor of integrator1 (F)
    gm1: float            # OTA1 transconductance (S)
    r_out1: float         # OTA1 output resistance with its own loads, R2 apart (Ohm)
    c_out1: float         # OTA1 output node capacitance, C1 apart (F)
    c_in1: float          # virtual-ground capacitance of integrator1 (F)
    pole1: float          # time constant of OTA1's second pole (s)
    slew1: float          # OTA1 output current limit (A)
    swing1: float         # OTA1 output swing from the common mode (V)
    r2: float             # input resistor of integrator2 (Ohm)
    r_z: float            # resistor in series with C2 (Ohm)
    c2: float             # integrating capacitor of integrator2 (F)
    gm2: float
    r_out2: float
    c_out2: float         # quantizer input included
    c_in2: float
    pole2: float
    slew2: float
    swing2: float
    dac1: float           # DAC1 current (A)
    dac2: float           # DAC2 current (A)
    dac_delay: float      # sampling edge to the mean DAC edge (s), half a period and the excess delay
    dac_skew: float = 0.0         # rising DAC edge less falling DAC edge (s)
    decision_delay: float = 0.0   # sampling edge to the latch decision (s)
    hysteresis: float = 0.0       # differential, at the quantizer input (V)
    offset: float = 0.0           # differential trip point (V)
    noise_density: float = 0.0    # input-referred, differential (V/rtHz)

    def check(self):
        """Reject values that no circuit can have."""
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not np.isfinite(value):
                raise ModelError(f"{field.name} is not finite")
        for name in ("r_in", "c1", "gm1", "r_out1", "c_out1", "c_in1", "pole1", "slew1", "swing1",
                     "r2", "r_z", "c2", "gm2", "r_out2", "c_out2", "c_in2", "pole2", "slew2", "swing2",
                     "dac1", "dac2"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive")
        for name in ("hysteresis", "noise_density", "decision_delay"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative")
        edges = (self.dac_delay - abs(self.dac_skew) / 2, self.dac_delay + abs(self.dac_skew) / 2)
        if edges[0] <= 0 or edges[1] >= PERIOD:
            raise ModelError("every DAC edge must fall inside the period after its sampling edge")
        if self.decision_delay >= PERIOD / 2:
            raise ModelError("the latch must decide before the retiming edge")

    def coefficients(self):
        """Loop filter as k2/(sT)^2 + k1/(sT) + k0 with k2 = 1, for ideal OTAs."""
        double = self.dac1 * PERIOD / (self.dac2 * self.c1 * self.r2)
        single = 1 + self.dac1 * self.r_z * self.c2 / (self.dac2 * self.c1 * self.r2)
        direct = self.r_z * self.c2 / PERIOD
        return 1.0, single / double, direct / double


def textbook(r_in=50e3, dac1=10e-6, dac2=10e-6 / 19, r2=160e3, r_z=44e3, k1=2.0, k0=0.875):
    """Ideal blocks whose loop filter gives the noise transfer (1 - 1/z)^2 for NRZ delayed by half a period."""
    double = _double_term(k1, k0)
    direct = k0 * double
    c1 = dac1 * PERIOD / (dac2 * r2 * double)
    c2 = direct * PERIOD / r_z
    ota = {"r_out": 1e12, "c_out": 10e-15, "c_in": 10e-15, "pole": 1e-15, "slew": 1.0, "swing": 100.0}
    return Blocks(r_in=r_in, c1=c1, gm1=0.1, **{name + "1": value for name, value in ota.items()},
                  r2=r2, r_z=r_z, c2=c2, gm2=0.1, **{name + "2": value for name, value in ota.items()},
                  dac1=dac1, dac2=dac2, dac_delay=PERIOD / 2)


def _double_term(k1, k0):
    """Gain a of the double integral, from k1 = (1 + a*rho)/a and k0 = rho/a, so k0*a^2 - k1*a + 1 = 0."""
    discriminant = k1 ** 2 - 4 * k0
    if discriminant < 0:
        raise ModelError("no real loop filter has these coefficients")
    return (k1 - np.sqrt(discriminant)) / (2 * k0)


# State equations

def nodal(blocks):
    """Capacitance, conductance and input matrices of C dv/dt = -G v + B w on the half circuit."""
    b = blocks
    capacitance = np.zeros((NODES, NODES))
    conductance = np.zeros((NODES, NODES))
    inputs = np.zeros((NODES, 4))

    def capacitor(i, j, value):
        capacitance[i, i] += value
        if j is not None:
            capacitance[j, j] += value
            capacitance[i, j] -= value
            capacitance[j, i] -= value

    def ota(source, inner, output, gm, pole):
        # the pair's current charges the second pole, whose node drives the output on a 1 S scale
        conductance[inner, source] -= gm
        conductance[inner, inner] += 1
        capacitance[inner, inner] += pole
        conductance[output, inner] += 1

    def resistor(i, j, value):
        conductance[i, i] += 1 / value
        if j is not None:
            conductance[j, j] += 1 / value
            conductance[i, j] -= 1 / value
            conductance[j, i] -= 1 / value

    # integrator1: Rin from the input, C1 from x1 to y1, OTA1 from x1 through f1 to y1
    resistor(X1, None, b.r_in)
    inputs[X1, U] = 1 / b.r_in
    capacitor(X1, None, b.c_in1)
    capacitor(X1, Y1, b.c1)
    capacitor(Y1, None, b.c_out1)
    resistor(Y1, None, b.r_out1)
    ota(X1, F1, Y1, b.gm1, b.pole1)

    # integrator2: R2 from y1, Rz and C2 in series from x2 to y2, OTA2 from x2 to y2
    resistor(Y1, X2, b.r2)
    capacitor(X2, None, b.c_in2)
    resistor(X2, Z2, b.r_z)
    capacitor(Z2, Y2, b.c2)
    capacitor(Y2, None, b.c_out2)
    resistor(Y2, None, b.r_out2)
    ota(X2, F2, Y2, b.gm2, b.pole2)

    # DACs for a bit of one, and the OTA currents beyond their limits
    inputs[X1, DAC] = b.dac1
    inputs[X2, DAC] = -b.dac2
    inputs[F1, SLEW1] = 1
    inputs[F2, SLEW2] = 1
    return capacitance, conductance, inputs


def transfers(blocks, frequency, coupling=0.0):
    """v1/vin and v2/v1 of the linear model, as the AC bench measures them.

    coupling is a capacitance across Rin. The extracted integrator1 has one in its wiring,
    which the AC bench sees above the loop's crossover but the slow input never excites.
    """
    capacitance, conductance, inputs = nodal(blocks)
    capacitance[X1, X1] += coupling
    v1_vin, v2_v1 = [], []
    for f in np.asarray(frequency, dtype=float):
        drive = inputs[:, U].astype(complex)
        drive[X1] += 2j * np.pi * f * coupling
        state = np.linalg.solve(conductance + 2j * np.pi * f * capacitance, drive)
        v1_vin.append(-state[Y1])
        v2_v1.append(-state[Y2] / state[Y1])
    return np.array(v1_vin), np.array(v2_v1)


def discretise(a_matrix, b_matrix, step):
    """Exact zero-order-hold discretisation: the state matrix and the input matrix over one step."""
    size, width = b_matrix.shape
    augmented = np.zeros((size + width, size + width))
    augmented[:size, :size] = a_matrix
    augmented[:size, size:] = b_matrix
    exponential = expm(augmented * step)
    return exponential[:size, :size], exponential[:size, size:]


class Loop:
    """The modulator in continuous time: linear state equations stepped exactly, limits per sub-step."""

    def __init__(self, blocks, substeps=SUBSTEPS, refine=REFINE):
        blocks.check()
        self.blocks = blocks
        self.substeps = substeps
        capacitance, conductance, inputs = nodal(blocks)
        self.a = np.linalg.solve(capacitance, -conductance)
        self.b = np.linalg.solve(capacitance, inputs)
        self.step = PERIOD / substeps
        growth = np.max(np.abs(np.linalg.eigvals(discretise(self.a, self.b, PERIOD)[0])))
        if growth > 1 + 1e-9:
            raise ModelError(f"the loop filter is unstable, its state grows by {growth:.6g} a period")
        self.coarse = self._grid(substeps)
        self.fine = self._grid(substeps * refine)
        self.fine_per_step = refine

    def _grid(self, count):
        """Transition tables over one period cut into count steps, with each DAC edge inside its step."""
        b = self.blocks
        step = PERIOD / count
        phi, gamma = discretise(self.a, self.b, step)
        grid = {"count": count, "phi": phi, "gamma": gamma}
        for name, time in (("rise", b.dac_delay + b.dac_skew / 2), ("fall", b.dac_delay - b.dac_skew / 2)):
            index = int(np.floor(time / step))
            late = (index + 1) * step - time
            _, partial = discretise(self.a, self.b[:, [DAC]], late)
            grid[name] = (index, partial[:, 0])

        # Responses over a whole period, for the periods without a limit
        powers = [np.eye(NODES)]
        for _ in range(count):
            powers.append(phi @ powers[-1])
        grid["powers"] = np.array(powers[1:])
        u_response = np.zeros((count, NODES, count))
        dac_response = np.zeros((count, NODES))
        for k in range(count):
            for m in range(k + 1):
                u_response[k, :, m] = powers[k - m] @ gamma[:, U]
            dac_response[k] = sum(powers[k - m] @ gamma[:, DAC] for m in range(k + 1))
        grid["u"] = u_response
        grid["dac"] = dac_response
        for name in ("rise", "fall"):
            index, partial = grid[name]
            change = np.zeros((count, NODES))
            for k in range(index, count):
                change[k] = powers[k - index] @ partial + sum(powers[k - m] @ gamma[:, DAC] for m in range(index + 1, k + 1))
            grid[name + "_change"] = change
        return grid

    def run(self, vin, cycles, rng=None, record=False):
        """Run the loop for cycles periods with the differential input vin(t) and return the bits.

        With record, also return the largest |v1| and |v2| of each period, per side.
        """
        b = self.blocks
        coarse, fine = self.coarse, self.fine
        count = coarse["count"]
        times = (np.arange(cycles)[:, None] + (np.arange(count)[None, :] + 0.5) / count) * PERIOD
        u = -0.5 * vin(times)
        if b.noise_density > 0:
            if rng is None:
                raise ModelError("noise needs a random generator")
            sigma = 0.5 * b.noise_density * np.sqrt(count * CLOCK / 2)
            u = u + sigma * rng.standard_normal(u.shape)

        bits = np.zeros(cycles, dtype=bool)
        peaks = np.zeros((cycles, 2))
        state = np.zeros(NODES)
        previous = False
        threshold_shift = b.hysteresis / 2
        for start in range(0, cycles, CHUNK):
            stop = min(start + CHUNK, cycles)
            driven = np.einsum("knm,cm->ckn", coarse["u"], u[start:stop])
            for cycle in range(start, stop):
                # Decide at the sampling edge
                v2 = -2 * state[Y2]
                threshold = b.offset + (-threshold_shift if previous else threshold_shift)
                bit = bool(v2 > threshold)
                old = 1.0 if previous else -1.0
                new = 1.0 if bit else -1.0

                # Step through the period, linear unless a limit is reached
                path = coarse["powers"] @ state + driven[cycle - start] + coarse["dac"] * old
                if bit != previous:
                    path += coarse["rise_change" if bit else "fall_change"] * (new - old)
                if self._within_limits(path):
                    end = path[-1]
                    if record:
                        peaks[cycle] = np.abs(path[:, [Y1, Y2]]).max(axis=0)
                else:
                    end, peak = self._limited_period(state, u[cycle], old, new, bit != previous, bit)
                    peaks[cycle] = peak
                state = end
                bits[cycle] = bit
                previous = bit
            if not np.all(np.isfinite(state)):
                raise ModelError(f"the state is not finite by cycle {stop}")
        if record:
            return bits, peaks
        return bits

    def _within_limits(self, path):
        b = self.blocks
        return (np.all(np.abs(b.gm1 * path[:, X1]) <= b.slew1) and np.all(np.abs(b.gm2 * path[:, X2]) <= b.slew2)
                and np.all(np.abs(path[:, Y1]) <= b.swing1) and np.all(np.abs(path[:, Y2]) <= b.swing2))

    def _limited_period(self, state, u, old, new, edge, rising):
        """One period in fine steps, each OTA current clipped to its limit and each output to its swing."""
        b = self.blocks
        fine = self.fine
        phi, gamma = fine["phi"], fine["gamma"]
        index, partial = fine["rise" if rising else "fall"]
        peak = np.zeros(2)
        dac = old
        for k in range(fine["count"]):
            ota1 = b.gm1 * state[X1]
            ota2 = b.gm2 * state[X2]
            excess1 = np.clip(ota1, -b.slew1, b.slew1) - ota1
            excess2 = np.clip(ota2, -b.slew2, b.slew2) - ota2
            drive = np.array([u[k // self.fine_per_step], dac, excess1, excess2])
            state = phi @ state + gamma @ drive
            if edge and k == index:
                state = state + partial * (new - old)
                dac = new
            state[Y1] = np.clip(state[Y1], -b.swing1, b.swing1)
            state[Y2] = np.clip(state[Y2], -b.swing2, b.swing2)
            peak = np.maximum(peak, np.abs(state[[Y1, Y2]]))
        return state, peak


# Figures

def sndr_db(loop, rng, cycles=SNDR_CYCLES):
    """SNDR of the bitstream for a -6 dBFS sine on a bin near 10 kHz, through a Hann window."""
    amplitude = FULL_SCALE * 10 ** (TONE_DBFS / 20)
    bits = loop.run(lambda t: amplitude * np.sin(2 * np.pi * TONE * t), cycles, rng)
    return measure.sndr_db(bits, CLOCK, TONE, BAND)


def ones_fraction(loop, fraction, rng, first=FIRST_CYCLE, count=WINDOW):
    """Fraction of ones at a DC input over count decisions from first, with the per-side peaks of v1 and v2 there."""
    bits, peaks = loop.run(lambda t: fraction * FULL_SCALE + 0 * t, first + count, rng, record=True)
    return float(np.mean(bits[first:])), peaks[first:].max(axis=0)
