"""Cycle reference of the WADQ controller: the selection modes and the start-up trim."""

from dataclasses import dataclass, field

CELLS = 8
SETTLE_CYCLES = 12
# A decision: the code is set, settles until CMPCLK rises at cycle 4, and COMP is taken two edges later
DECISION_CYCLES = 7
CMPCLK_CYCLE = 4
COMPARE_EDGES = 2
APPLY_CYCLES = 4
assert CMPCLK_CYCLE + COMPARE_EDGES == DECISION_CYCLES - 1
# RST_N's release frees the selection registers after this many falling edges, the trim one edge later
RELEASE_EDGES = 2
FAULT_SPREAD = 13
TRIM_MID = 16

IDLE_CH = 0x00FF
IDLE_POL = 0x0F0F
TRIM_SELECTION = {1: (0x00FF, 0x0FFF), 2: (0xFF00, 0xFF0F)}

# MODE codes; 3 selects rotation
ROTATION, MERGED, THERMOMETER = 0, 1, 2


@dataclass
class Ring:
    """A pointer p, the boundary before cell p, and a direction d of +1 or -1."""

    pointer: int = 0
    direction: int = 1

    def take(self, cells):
        """Mask of the cells taken from p in direction d; p moves past them."""
        if self.direction > 0:
            chosen = [(self.pointer + step) % CELLS for step in range(cells)]
        else:
            chosen = [(self.pointer - 1 - step) % CELLS for step in range(cells)]
        self.pointer = (self.pointer + self.direction * cells) % CELLS
        return sum(1 << cell for cell in chosen)


def clamp(code):
    return min(code, CELLS)


@dataclass
class Rotation:
    """The ring that served Q serves I next; the I ring reverses, the Q ring carries on."""

    rings: list = field(default_factory=lambda: [Ring(), Ring()])
    i_ring: int = 1

    def sample(self, code_i, code_q):
        """CH and POL words (bits 0-7 ring 1, 8-15 ring 2) for one sample."""
        self.i_ring = 1 - self.i_ring
        i_ring, q_ring = self.rings[self.i_ring], self.rings[1 - self.i_ring]
        i_ring.direction = -i_ring.direction
        masks = [0, 0]
        masks[self.i_ring] = i_ring.take(clamp(code_i))
        masks[1 - self.i_ring] = q_ring.take(clamp(code_q))
        ch = 0xFF << (8 * self.i_ring)
        return ch, masks[0] | masks[1] << 8


class Thermometer:
    """Ring 1 serves I and ring 2 serves Q, cells 0 to m - 1 to +; the rings never swap."""

    def sample(self, code_i, code_q):
        return 0x00FF, (1 << clamp(code_i)) - 1 | ((1 << clamp(code_q)) - 1) << 8


@dataclass
class Shaper:
    """First-order fs/4 quadrature shaper, S(z) = (1 - j z^-1) L(z), as in Quadrature Mismatch Shaping
    with a Complex, Tree Structured DAC, section VI.

    The state v is the limiter error L = s - v delayed and turned by -j, so v(n + 1) = j (v(n) - s(n)).
    The switching sequence s is counted in the block's own unit (a pair of cells above the pairs, a
    cell at a pair). The limiter is the paper's quantiser: each part of s is the value nearest to that
    part of v among those that Eqs. (9) to (11) allow.

    A tie takes the side of the toggle, which then flips. With a fixed side the limiter error follows
    the codes' parity into the band beside the notch; the toggle costs a flop a shaper.
    """

    i: int = 0
    q: int = 0
    toggle: int = 1

    def step(self, s_i, s_q):
        self.i, self.q = s_q - self.q, self.i - s_i
        return s_i, s_q

    def side(self):
        side, self.toggle = self.toggle, -self.toggle
        return side

    def limit(self, state, odd, reach):
        """The value of parity odd within +-reach nearest to state."""
        if abs(state) >= reach:
            return reach if state > 0 else -reach
        if (state - odd) % 2 == 0:
            return state
        return state + self.side()

    def split(self, count_i, count_q, size):
        """Above the pairs: s for a block of size pairs whose input is count_i + j count_q.

        Each half must get between 0 and size / 2 cells to + on each channel, hence the reach
        min(x, size - x) on each part. The I part takes the toggle first.
        """
        s_i = self.limit(self.i, count_i & 1, min(count_i, size - count_i))
        s_q = self.limit(self.q, count_q & 1, min(count_q, size - count_q))
        return self.step(s_i, s_q)

    def pair(self, slope):
        """At a pair: s = +-(1 + j slope), the sign that lies closer to the state."""
        lean = self.i + slope * self.q
        sign = self.side() if lean == 0 else 1 if lean > 0 else -1
        return self.step(sign, sign * slope)


class Merged:
    """Merged complex DAC: sixteen cells in eight pairs (cell k of ring 1 with cell k of ring 2) under
    a binary tree of switching blocks, as in Quadrature Mismatch Shaping with a Complex, Tree
    Structured DAC, sections IV and V, adapted to differential cells.

    A block takes x = (cells to I+) + j (cells to Q+) and gives (x + s) / 2 to its first half and
    (x - s) / 2 to its second; Eqs. (9) to (11) hold on each part apart, because a pair always holds
    one I and one Q cell. At a pair the contribution P = (2a - 1) + j (2b - 1) splits into one I and
    one Q cell, (P + s) / 2 to ring 1 and (P - s) / 2 to ring 2.
    """

    BLOCKS = 7

    def __init__(self):
        self.reset()

    def reset(self):
        self.blocks = [Shaper() for _ in range(self.BLOCKS)]
        self.pairs = [Shaper() for _ in range(CELLS)]

    def shapers(self):
        return self.blocks + self.pairs

    def sample(self, code_i, code_q):
        """CH and POL words, a bit a cell (bits 0-7 ring 1, 8-15 ring 2), for one sample."""

        # Split the codes down the tree, top block first
        counts = [(clamp(code_i), clamp(code_q))]
        for block, shaper in enumerate(self.blocks):
            count_i, count_q = counts[block]
            size = CELLS >> (block + 1).bit_length() - 1
            s_i, s_q = shaper.split(count_i, count_q, size)
            counts += [((count_i + s_i) // 2, (count_q + s_q) // 2), ((count_i - s_i) // 2, (count_q - s_q) // 2)]

        # Split each pair into one I and one Q cell
        ch = pol = 0
        for k, (shaper, (plus_i, plus_q)) in enumerate(zip(self.pairs, counts[self.BLOCKS:])):
            p_i, p_q = 2 * plus_i - 1, 2 * plus_q - 1
            s_i, s_q = shaper.pair(-1 if p_i == p_q else 1)
            for cell, (part_i, part_q) in ((k, (p_i + s_i, p_q + s_q)), (k + CELLS, (p_i - s_i, p_q - s_q))):
                ch |= (part_i != 0) << cell
                pol |= (part_i + part_q > 0) << cell
        return ch, pol


@dataclass
class Outputs:
    ch: int = IDLE_CH
    pol: int = IDLE_POL
    trim1: int = TRIM_MID
    trim2: int = TRIM_MID
    cmpclk: int = 0
    swap: int = 0
    drven: int = 1
    refen: int = 0
    ready: int = 0
    fault: int = 0


def trim_word(half_steps):
    """Half steps as the trim DAC's bits: T from the upper bits, H (bit 5) from bit 0."""
    return (half_steps >> 1) | (half_steps & 1) << 5


class Controller:
    """Registers its outputs on each falling clock edge, as the RTL does.

    The selection registers (CH, POL and the mode's state) and the trim registers leave reset on
    different edges, and the selection follows the trim state as it stood before the edge. MODE is
    taken with the codes, and a sample in a mode other than the last sample's starts that mode from
    its reset state.
    """

    SELECTIONS = {ROTATION: Rotation, MERGED: Merged, THERMOMETER: Thermometer}

    def __init__(self):
        self.release = [0] * (RELEASE_EDGES + 1)
        self.reset()

    def reset(self):
        self.out = Outputs()
        self.phase = "idle"
        self.count = 0
        self.mode = ROTATION
        self.selection = Rotation()
        self.search = None

    def ring_under_trim(self):
        return 2 if self.search and self.search["second_ring"] else 1

    def trial_code(self):
        return self.search["trial"] if self.search else TRIM_MID

    def edge(self, rst_n, en, di, dq, comp, mode=ROTATION):
        if not rst_n:
            self.release = [0] * (RELEASE_EDGES + 1)
            self.reset()
            return Outputs(**vars(self.out))

        # Trim state before the edge, as the selection registers see it
        selection_free, trim_free = self.release[RELEASE_EDGES - 1], self.release[RELEASE_EDGES]
        phase, ring = self.phase, self.ring_under_trim()
        sample = phase == "run" or phase == "apply" and self.count == APPLY_CYCLES - 1

        # Trim registers
        if trim_free:
            if not en:
                self._disable()
            else:
                getattr(self, "_" + self.phase)(comp)

        # Selection registers
        if selection_free:
            if not en:
                self.mode, self.selection = ROTATION, Rotation()
                self.out.ch, self.out.pol = IDLE_CH, IDLE_POL
            elif sample:
                mode = mode if mode in self.SELECTIONS else ROTATION
                if mode != self.mode:
                    self.mode, self.selection = mode, self.SELECTIONS[mode]()
                self.out.ch, self.out.pol = self.selection.sample(di, dq)
            elif phase == "idle":
                self.out.ch, self.out.pol = IDLE_CH, IDLE_POL
            else:
                self.out.ch, self.out.pol = TRIM_SELECTION[ring]

        self.release = [1] + self.release[:-1]
        return Outputs(**vars(self.out))

    def _disable(self):
        self.phase, self.search = "idle", None
        self.out.trim1 = self.out.trim2 = TRIM_MID
        self.out.cmpclk = self.out.swap = self.out.refen = self.out.ready = 0
        self.out.drven = 1

    def _set_trim(self, ring, word):
        setattr(self.out, f"trim{ring}", word)

    def _idle(self, comp):
        self.phase, self.count = "settle", 0
        self.out.trim1 = self.out.trim2 = TRIM_MID
        self.out.refen = self.out.drven = 1
        self.out.fault = 0

    def _settle(self, comp):
        self.out.refen = 1
        if self.count >= 1:
            self.out.drven = 0
        if self.count == SETTLE_CYCLES - 1:
            self.phase = "search"
            self.search = dict(second_ring=False, swap=0, bit=4, trial=16, cycle=0, first=None)
        self.count += 1

    def _search(self, comp):
        search, out = self.search, self.out
        out.refen = 1
        if search["cycle"] == 1:
            out.drven = 0
        if search["cycle"] == CMPCLK_CYCLE:
            out.cmpclk = 1
        if search["cycle"] != DECISION_CYCLES - 1:
            search["cycle"] += 1
            return
        out.cmpclk, search["cycle"] = 0, 0
        ring = self.ring_under_trim()
        short_of_reference = comp ^ search["swap"]
        decided = search["trial"] if short_of_reference else search["trial"] & ~(1 << search["bit"])
        if search["bit"]:
            search["bit"] -= 1
            search["trial"] = decided | 1 << search["bit"]
            self._set_trim(ring, search["trial"])
        elif not search["swap"]:
            search.update(first=decided, swap=1, bit=4, trial=16)
            self._set_trim(ring, TRIM_MID)
        else:
            first = search["first"]
            if {first, decided} & {0, 31} or abs(first - decided) > FAULT_SPREAD:
                out.fault = 1
            self._set_trim(ring, trim_word(first + decided + 1))
            search.update(swap=0, bit=4, trial=16)
            out.drven = 1
            if ring == 1:
                search["second_ring"] = True
                out.trim2 = TRIM_MID
            else:
                self.phase, self.count = "apply", 0
        out.swap = search["swap"]

    def _apply(self, comp):
        if self.count == APPLY_CYCLES - 1:
            self.phase = "run"
            self.out.refen, self.out.ready = 0, 1
        else:
            self.out.refen = 1
        self.count += 1

    def _run(self, comp):
        pass
