# ==============================================================================
# reference.py    software reference of estimation, words and correction
# ==============================================================================
"""Bit-exact reference of the controller's arithmetic around an ideal comparator.

Weights are in LSB at TOP (one LSB is a sub-DAC step, a sixteenth of a unit).
The comparator sees the change of TOP since the sampling instant and keeps a
trial while that change, less the sampled input, is at most zero.
"""

PLATES = ("main6", "main5", "main4", "main3", "main2", "main1", "redundant",
          "sub4", "sub3", "sub2", "sub1", "cal6", "cal5", "cal4", "cal3", "cal2", "cal1")
MAINS = PLATES[:6]
SUBS = PLATES[7:11]
CALS = PLATES[11:]
CAPACITORS = ("c6", "c5", "c4", "c3", "c2", "c1", "cr")

NOMINAL = {
    "main6": 512.0, "main5": 256.0, "main4": 128.0, "main3": 64.0, "main2": 32.0, "main1": 16.0,
    "redundant": 15.0,
    "sub4": 8.0, "sub3": 4.0, "sub2": 2.0, "sub1": 1.0,
    "cal6": 8.0, "cal5": 4.0, "cal4": 2.0, "cal3": 1.0, "cal2": 0.5, "cal1": 0.25,
}

CONVERSION_ORDER = MAINS + ("redundant",) + SUBS + ("cal2",)
PEDESTAL = 8


def weights(**errors):
    """Nominal weights with errors in LSB added, for example weights(main6=2.5)."""
    result = dict(NOMINAL)
    for plate, error in errors.items():
        if plate not in result:
            raise KeyError(f"no plate {plate}")
        result[plate] += error
    return result


def deviation(weight, plates, sampled, input_lsb=0.0, offset=0.0):
    """TOP above VREF in LSB, for plates now high against plates high at sampling."""
    total = 0.0
    for plate in PLATES:
        total += weight[plate] * (plates.get(plate, 0) - sampled.get(plate, 0))
    return total - input_lsb + offset


# ------------------------------------------------------------------------------
# Estimation
# ------------------------------------------------------------------------------
def rest_of(index):
    """Plates of the rest R_k of capacitor index (0 = C6 .. 5 = C1, 6 = CR)."""
    if index == 6:
        return list(SUBS)
    return list(MAINS[index + 1:]) + list(SUBS)


def capacitor_plate(index):
    return "redundant" if index == 6 else MAINS[index]


def count(weight, index, second, offset=0.0):
    """Cal DAC count of one measurement: A precharges C_k, B precharges R_k."""
    high_first = rest_of(index) if second else [capacitor_plate(index)]
    high_after = [capacitor_plate(index)] if second else rest_of(index)
    sampled = {plate: 1 for plate in high_first}
    sampled["cal6"] = 1

    search = {}
    for plate in CALS:
        search[plate] = 1
        plates = {name: 1 for name in high_after}
        plates.update(search)
        if deviation(weight, plates, sampled, offset=offset) > 0:
            search[plate] = 0
    return sum(search[plate] << (5 - position) for position, plate in enumerate(CALS))


def sums(weight, pairs=1, offset=0.0):
    """Accumulated n_A - n_B of every capacitor over the pairs."""
    return [pairs * (count(weight, index, False, offset) - count(weight, index, True, offset))
            for index in range(7)]


def round_ties_to_zero(numerator, denominator):
    """numerator / denominator rounded to the nearest integer, ties toward zero."""
    magnitude = (2 * abs(numerator) + denominator - 1) // (2 * denominator)
    return -magnitude if numerator < 0 else magnitude


def words(sum_list, pairs):
    """Stored error words (quarter LSB, 8-bit) and correction words (half LSB)."""
    stored = []
    for total in sum_list:
        word = round_ties_to_zero(total - 8 * pairs, 2 * pairs)
        stored.append(max(-128, min(127, word)))

    redundant = round_ties_to_zero(sum_list[6] - 8 * pairs, 4 * pairs)
    corrections = [0] * 7
    corrections[6] = redundant
    below = 0
    for index in range(5, -1, -1):
        corrections[index] = round_ties_to_zero(sum_list[index] - sum_list[6], 4 * pairs) + redundant + below
        below += corrections[index]
    return stored, corrections


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
def decisions(weight, input_lsb, offset=0.0):
    """Twelve raw decisions b6..b1, r, s4..s1, h for an input in LSB."""
    sampled = {"redundant": 1}
    plates = {}
    bits = []
    for plate in CONVERSION_ORDER:
        plates[plate] = 1
        if deviation(weight, plates, sampled, input_lsb, offset) > 0:
            plates[plate] = 0
        bits.append(plates[plate])
    return bits


def correct(bits, corrections):
    """Final adder: raw code in half LSB plus the words of the set bits, rounded once."""
    mains, redundant, subs, half = bits[:6], bits[6], bits[7:11], bits[11]
    total = 2 * (sum(bit << (9 - position) for position, bit in enumerate(mains))
                 + 16 * redundant + sum(bit << (3 - position) for position, bit in enumerate(subs))) + half
    total += sum(corrections[index] for index in range(6) if mains[index])
    total += corrections[6] if redundant else 0
    code = ((total + 1) >> 1) - PEDESTAL
    return max(0, min(1023, code))


def raw_word(bits):
    value = 0
    for bit in bits:
        value = (value << 1) | bit
    return value


def convert(weight, input_lsb, corrections, offset=0.0):
    bits = decisions(weight, input_lsb, offset)
    return raw_word(bits), correct(bits, corrections)
