"""The layout generator: the laygo2 path, or the klayout.db path when laygo2 fails"""

import pathlib

from . import draw, plan


def build(design):
    """The layout drawn through laygo2, or with klayout.db alone when laygo2 fails to import or to build, as the
    layout, the plan and the name of the path that drew it. The plan is built first, so a design that can't be
    planned fails on either path."""
    layout_plan = plan.build(design)
    try:
        from . import laygo

        layout, _ = laygo.draw(design, layout_plan=layout_plan)
        return layout, layout_plan, "laygo2"
    except Exception as error:  # any failure of the laygo2 path, its import among them, hands over to the fallback
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        print(f"layout: laygo2 failed ({type(error).__name__}: {reason}), so klayout.db draws the plan")
    layout, _ = draw.draw(design, layout_plan=layout_plan)
    return layout, layout_plan, "klayout.db"


def write(design, path):
    """Write the GDS and return the name of the path that drew it. A GDS from an earlier run is removed first, so a
    failed run leaves none."""
    path = pathlib.Path(path)
    path.unlink(missing_ok=True)
    layout, _, path_name = build(design)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path_name
