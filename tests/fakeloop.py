"""A small second-order loop with the loop copy's interface, for tests of the model only."""

FRACTION = 16
PROPORTIONAL = 3 << (FRACTION - 3)
INTEGRAL = 1 << (FRACTION - 9)
LATENCY_WORDS = 3
VOTE_RULE = "sign of the sum of the word's votes"


class Loop:
    def __init__(self, code=0):
        self.accumulator = code << FRACTION
        self.integral = 0
        self.code = code
        self.pending = [0] * LATENCY_WORDS

    def update(self, vote, narrow=False):
        self.pending.append(vote)
        vote = self.pending.pop(0)
        self.integral += vote * INTEGRAL
        self.accumulator = (self.accumulator + vote * PROPORTIONAL + self.integral) % (64 << FRACTION)
        target = self.accumulator >> FRACTION
        step = (target - self.code + 32) % 64 - 32
        self.code = (self.code + max(-1, min(1, step))) % 64
        return self.code
