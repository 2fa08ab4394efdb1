"""Input vectors and the order-2 de Bruijn walk"""

BITS = 3
COUNT = 2 ** BITS
INPUTS = ("X", "Y", "Cin")


class SequenceError(Exception):
    pass


def vector_name(vector):
    return format(vector, f"0{BITS}b")


def vector_bits(vector):
    """X, Y and Cin of a vector whose name reads X Y Cin."""
    return tuple((vector >> (BITS - 1 - position)) & 1 for position in range(BITS))


def de_bruijn(symbols=COUNT, order=2):
    """Cyclic de Bruijn sequence as the concatenated Lyndon words in order."""
    word = [0] * (symbols * order + 1)
    sequence = []

    def extend(t, p):
        if t > order:
            if order % p == 0:
                sequence.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for symbol in range(word[t - p] + 1, symbols):
            word[t] = symbol
            extend(t + 1, t)

    extend(1, 1)
    return sequence


def transitions(sequence):
    """Ordered pairs of a cyclic sequence, starting with the wrap pair."""
    return [(sequence[k - 1], sequence[k]) for k in range(len(sequence))]


def check_walk(sequence, symbols=COUNT):
    """Fail unless every ordered pair appears exactly once per lap."""
    expected = symbols * symbols
    if len(sequence) != expected:
        raise SequenceError(f"sequence holds {len(sequence)} vectors, a lap needs {expected}")
    seen = {}
    for pair in transitions(sequence):
        if not all(0 <= vector < symbols for vector in pair):
            raise SequenceError(f"vector out of range in pair {pair}")
        seen[pair] = seen.get(pair, 0) + 1
    doubled = sorted(pair for pair, count in seen.items() if count > 1)
    if doubled:
        first, second = doubled[0]
        raise SequenceError(f"pair {first} to {second} appears {seen[doubled[0]]} times")
    return True


def walk_sequence():
    sequence = de_bruijn()
    check_walk(sequence)
    return sequence
