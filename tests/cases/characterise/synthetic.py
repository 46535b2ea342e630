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
