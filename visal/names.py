"""Parameters written in cell names"""

import re

from .magic import number_word

# A size such as 0p15 or 10
NUMBER = r"(\d+(?:p\d+)?)"

# A list of counts such as 1x2x4
COUNTS = r"(\d+(?:x\d+)*)"


def value(word):
    """0p15 -> 0.15"""
    return float(word.replace("p", "."))


def counts(word):
    """1x2x4 -> [1, 2, 4]"""
    return [int(part) for part in word.split("x")]


def counts_word(numbers):
    """[1, 2, 4] -> 1x2x4"""
    return "x".join(str(int(number)) for number in numbers)


def size_word(number):
    """0.15 -> 0p15"""
    return number_word(number)


def pattern(text):
    return re.compile(text)
