"""Cycle reference of the WADQ controller: complex element rotation and the start-up trim."""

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

    The selection registers (CH, POL and the rotation) and the trim registers leave reset on
    different edges, and the selection follows the trim state as it stood before the edge.
    """

    def __init__(self):
        self.release = [0] * (RELEASE_EDGES + 1)
        self.reset()

    def reset(self):
        self.out = Outputs()
        self.phase = "idle"
        self.count = 0
        self.rotation = Rotation()
        self.search = None

    def ring_under_trim(self):
        return 2 if self.search and self.search["second_ring"] else 1

    def trial_code(self):
        return self.search["trial"] if self.search else TRIM_MID

    def edge(self, rst_n, en, di, dq, comp):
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
                self.rotation = Rotation()
                self.out.ch, self.out.pol = IDLE_CH, IDLE_POL
            elif sample:
                self.out.ch, self.out.pol = self.rotation.sample(di, dq)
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
