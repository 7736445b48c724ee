"""Transistor optimum around the model's code"""

LOWEST, HIGHEST = 0, 7
REACH = 2


def next_code(model_code, outputs):
    """The next code to simulate, or None once the optimum is bracketed.

    outputs maps each simulated code to its output. The model's code and its two first
    neighbours come first; a side goes one code further, up to REACH, only while the output
    still rises towards it.
    """
    if not LOWEST <= model_code <= HIGHEST:
        raise ValueError(f"code {model_code} is not from {LOWEST} to {HIGHEST}")
    for code in (model_code, model_code - 1, model_code + 1):
        if LOWEST <= code <= HIGHEST and code not in outputs:
            return code
    for side in (-1, 1):
        for distance in range(2, REACH + 1):
            code = model_code + side * distance
            inner = code - side
            if not LOWEST <= code <= HIGHEST or code in outputs:
                continue
            if outputs[inner] > outputs[inner - side]:
                return code
            break
    return None


def code_error(model_code, outputs):
    """Codes between the model's choice and the highest output simulated."""
    if model_code not in outputs:
        raise ValueError(f"the model's code {model_code} was not simulated")
    best = max(outputs, key=lambda code: (outputs[code], -abs(code - model_code)))
    return abs(best - model_code)
