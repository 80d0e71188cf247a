import math


def worst(values, sense):
    if sense not in ("max", "min"):
        raise ValueError(f"unknown sense {sense!r}; use 'max' or 'min'")
    if not values:
        raise ValueError("no values to choose the worst from")

    checked = {}
    for label, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{label}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{label}: {value!r} is not a finite number")
        checked[label] = number

    pick = max if sense == "max" else min
    label = pick(checked, key=checked.__getitem__)
    return label, checked[label]
