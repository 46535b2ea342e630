"""Made-up characterisation results of bp_schmitt, for tests that need Liberty without ngspice."""
from bridgepads import characterise, corners, liberty

COMMAND = "python -m bridgepads.characterise bp_schmitt"


def cell_result(corner, leakage=(2.0, 1.0), capacitance=(0.012, 0.011), scale=1.0, area=650.0):
    cell = characterise.CELLS["bp_schmitt"]
    arc = cell.arcs[0]
    grid = characterise.grid(cell, arc)

    def table(base, step_t, step_l):
        return [[scale * (base + step_t * i + step_l * j) for j in range(len(grid.loads))]
                for i in range(len(grid.transitions))]

    result = characterise.CellResult(
        cell=cell, corner=corner, area=area,
        leakage={(("a", 0),): {"vddio": leakage[0] / 2, "vdd": leakage[0] / 2},
                 (("a", 1),): {"vddio": leakage[1] / 2, "vdd": leakage[1] / 2}},
        capacitance={"a": {"rise": capacitance[0], "fall": capacitance[1]}},
    )
    result.arcs.append(characterise.ArcResult(
        arc=arc, grid=grid,
        cell_rise=table(0.2, 0.1, 0.01), cell_fall=table(0.6, 0.2, 0.02),
        rise_transition=table(0.03, 0.001, 0.02), fall_transition=table(0.16, 0.001, 0.02),
        rise_energy={"vddio": table(0.07, 0.3, 0.0), "vdd": table(0.003, 0.0, 0.0002)},
        fall_energy={"vddio": table(0.2, 0.3, 0.0), "vdd": table(0.02, 0.0, -0.001)},
    ))
    return result


def write_libs(folder, command=COMMAND):
    """One Liberty file per Liberty corner; each corner's delays are scaled by its place in the list."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for k, corner in enumerate(corners.liberty_corners()):
        path = liberty.path_for(folder, corner.name)
        path.write_text(liberty.library(corner, [cell_result(corner, scale=1.0 + 0.5 * k)], command))
        paths.append(path)
    return paths


PAD_COMMAND = "python -m bridgepads.characterise bp_pad_out_standard"


def pad_result(corner, capacitance=(0.21, 0.2), scale=1.0, area=14400.0):
    """bp_pad_out_standard with every delay of its own size, so that a swapped table shows."""
    cell = characterise.CELLS["bp_pad_out_standard"]
    grid = characterise.grid(cell, cell.arcs[0])

    def table(base, step_t=0.1, step_l=0.05):
        return [[scale * (base + step_t * i + step_l * j) for j in range(len(grid.loads))]
                for i in range(len(grid.transitions))]

    states = [((("c2p", c2p), ("c2p_en", en)), 2500.0 + 10 * c2p + en) for c2p in (0, 1) for en in (0, 1)]
    result = characterise.CellResult(
        cell=cell, corner=corner, area=area,
        leakage={state: {"vddio": value, "vdd": 0.5} for state, value in states},
        capacitance={"c2p": {"rise": 0.009, "fall": 0.0086}, "c2p_en": {"rise": 0.0054, "fall": 0.0055},
                     "pad": {"rise": capacitance[0], "fall": capacitance[1]}},
    )
    energy = {"vddio": table(18.0), "vdd": table(0.09, 0.0, 0.0)}
    combinational, enable, disable = cell.arcs
    result.arcs += [
        characterise.ArcResult(arc=combinational, grid=grid, cell_rise=table(3.0), cell_fall=table(2.7),
                               rise_transition=table(1.9), fall_transition=table(2.1),
                               rise_energy=energy, fall_energy=energy),
        characterise.ArcResult(arc=enable, grid=grid, cell_rise=table(2.4), cell_fall=table(2.0),
                               rise_transition=table(1.8), fall_transition=table(2.2),
                               rise_energy=energy, fall_energy=energy),
        characterise.ArcResult(arc=disable, grid=grid, cell_rise=table(1.4, step_l=0.0),
                               cell_fall=table(1.2, step_l=0.0), rise_transition=table(0.4, step_l=0.0),
                               fall_transition=table(0.3, step_l=0.0), rise_energy={}, fall_energy={}),
    ]
    return result


def write_pad_libs(folder, command=PAD_COMMAND):
    """Liberty files of bp_pad_out_standard alone, scaled by corner as write_libs does."""
    folder.mkdir(parents=True, exist_ok=True)
    for k, corner in enumerate(corners.liberty_corners()):
        path = liberty.path_for(folder, corner.name)
        path.write_text(liberty.library(corner, [pad_result(corner, scale=1.0 + 0.5 * k)], command))
