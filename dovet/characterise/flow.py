# ----------------------------------------------------------------------------
# flow.py
# Settings, models and the flow of one cell
# ----------------------------------------------------------------------------

import dataclasses
import logging
from dataclasses import dataclass, field

from dovet.characterise.arcs import EDGES, Arc, cell_arcs
from dovet.errors import CharacterisationError
from dovet.characterise.index import IndexSetup
from dovet.kits.base import CellInfo, Kit
from dovet.characterise.points import Point
from dovet.characterise.refine import CellError, CentreJudgement, Refinement
from dovet.characterise.runs import StateRuns
from dovet.characterise.tables import TableFill

log = logging.getLogger("dovet")


@dataclass(frozen=True)
class IndexSettings:
    size:             int   = 7
    first_slew:       float = 5e-12
    first_load:       float = 0.5e-15
    slew_margin:      float = 1.1
    reference_slew:   float = 1e-10
    passes:           int   = 4
    max_points:       int   = 15
    refine_relative:  float = 0.025
    refine_absolute:  float = 1e-12
    arc_relative:     float = 0.05
    arc_absolute:     float = 2e-12
    capacitance_slew: float = 1e-10
    capacitance_load: float = 2e-15
    guess_slope:      float = 2e4          # output slew per load, s/F, before any run


@dataclass
class ArcTables:
    arc:        Arc
    slews:      list
    loads:      list
    tables:     dict                   # cell_rise, cell_fall, rise_transition, ...: array in SI units
    states:     dict                   # output edge: labels of the states run at some entry
    refinement: dict = field(default_factory=dict)


@dataclass
class CellModel:
    cell:            CellInfo
    point:           Point
    arcs:            list
    capacitance:     dict              # input or three-state output pin: (rise, fall) in farad
    leakage:         dict              # when string: watt
    max_capacitance: dict              # output pin: farad
    missed:          list              # (arc name, error text)
    missed_here:     list = field(default_factory=list)   # (arc name, error text) left out at this point alone


# ----------------------------------------------------------------------------
# Cell flow
# ----------------------------------------------------------------------------

class CellFlow:
    """Characterises one cell at every point of a sweep with one index per arc."""

    def __init__(self, kit: Kit, cell: CellInfo, points: list[Point], settings: IndexSettings,
                 runner, typical_section: str = "tt", options: tuple = (), search_points=None, stored=None,
                 stored_screen: bool = True, judged_points=()):
        self.kit = kit
        self.cell = cell
        self.points = list(points)
        self.search_points = list(search_points) if search_points is not None else list(points)
        self.stored = stored
        self.stored_screen = stored_screen      # take the stored covers and largest slews
        self.settings = settings
        header = kit.header
        self.nominal = Point(typical_section, header.nom_temperature, header.nom_voltage)
        self.arcs = self.cell_arcs()
        self.state_runs = self.runs_type(kit, cell, settings, runner, options)
        self.index = IndexSetup(self.state_runs, self.arcs, self.search_points, self.nominal)
        self.refinement_step = Refinement(self.state_runs, self.arcs, judged_points)
        self.fill = self.fill_type(self.state_runs, self.arcs, self.points)
        self.judgement: CentreJudgement | None = None
        self.reach: dict = {}

    # a flow of another kind of cell gives its own arcs, runs and table fill
    runs_type = StateRuns
    fill_type = TableFill

    @staticmethod
    def arcs_of(kit: Kit, cell: CellInfo) -> list[Arc]:
        """Arcs of a cell of this flow's kind, found before any run."""
        return cell_arcs(cell)

    def cell_arcs(self) -> list[Arc]:
        return self.arcs_of(self.kit, self.cell)

    # figures the report reads
    @property
    def slews(self) -> dict:
        return self.state_runs.slews

    @property
    def loads(self) -> dict:
        return self.state_runs.loads

    @property
    def runs(self) -> int:
        return self.state_runs.runs

    @property
    def fastest(self) -> Point:
        return self.index.fastest

    @property
    def slowest(self) -> Point:
        return self.index.slowest

    @property
    def max_capacitance(self) -> dict:
        return self.index.max_capacitance

    @property
    def refinement(self) -> dict:
        return self.refinement_step.refinement

    @property
    def missed(self) -> list:
        return self.refinement_step.missed

    @property
    def point_missed(self) -> list:
        """(point name, arc name, text) of every arc left out of one point's library by the centre judgement."""
        return list(self.judgement.missed) if self.judgement is not None else []

    def covering_states(self, arc: Arc) -> dict:
        """Per output edge: the states carried to every point, and the fewest and most a point runs."""
        runs = self.state_runs
        record = {}
        for edge in EDGES:
            counts = [len(states) for (_, owner, side), states in runs.covers.items() if owner == arc and side == edge]
            if not counts:
                raise CharacterisationError(f"{self.cell.name} arc {arc.name}: no point was screened")
            carried = sorted(runs.carried.get((arc, edge), set()))
            record[edge] = {"carried": [arc.states[state].state.label() for state in carried],
                            "fewest": min(counts), "most": max(counts)}
        return record

    @property
    def edge_runs(self) -> dict:
        return dict(self.state_runs.edge_runs)

    def build_index(self) -> None:
        """Index points over the search points, refinement there, then the covers of every search point."""
        name = self.cell.name
        runs = self.state_runs
        log.info("%s: index set-up at %s and %d points", name, self.nominal.label(), len(self.search_points))
        self.index.run()
        log.info("%s: refinement at %s", name, ", ".join(point.name for point in self.refinement_step.points))
        self.refinement_step.run()
        log.info("%s: covering states at %d search points", name, len(self.search_points))
        runs.screen([point for point in self.search_points if point not in runs.screened], self.arcs)

    def take_verdicts(self) -> None:
        """Arcs that the committed index leaves out, each with the text of its miss."""
        names = {arc.name for arc in self.arcs}
        if set(self.stored["arcs"]) != names:
            raise CharacterisationError(f"{self.cell.name}: the index holds arcs {sorted(self.stored['arcs'])}, the "
                                        f"cell has {sorted(names)}")
        for arc in self.arcs:
            verdict = self.stored["arcs"][arc.name]["verdict"]
            if verdict["left_out"]:
                self.refinement_step.missed.append((arc.name, verdict["text"]))

    def held_points(self) -> set:
        """Names of the points whose covers and largest slew the stored index gives this flow."""
        if self.stored is None or not self.stored_screen:
            return set()
        names = set(self.stored.get("largest_slew") or {})
        for entry in self.stored["arcs"].values():
            names |= set(entry.get("covers") or {})
        return names

    def set_slopes(self, points) -> None:
        """Window slope of every point: from the stored largest slew where it is held, from runs elsewhere."""
        held = self.held_points()
        taken = [point for point in points if point.name in held]
        if taken:
            self.index.use_largest_slews(self.stored, taken)
        self.index.largest_slews([point for point in points if point.name not in held])

    def take_covers(self) -> None:
        """Covers of every point that the stored index holds; those points are screened."""
        runs = self.state_runs
        held = self.held_points()
        for point in self.points:
            if point.name not in held:
                continue
            for arc in self.arcs:
                covers = self.stored["arcs"][arc.name].get("covers")
                if not isinstance(covers, dict) or point.name not in covers:
                    raise CharacterisationError(f"{self.cell.name} arc {arc.name}: the index holds no covers at "
                                                f"{point.name}")
                runs.take_covers(point, arc, covers[point.name])
            runs.screened.add(point)

    def use_index(self) -> None:
        """Axes, carried states and verdicts of a committed index, and the covers and window slope of every point.

        A point that the index holds takes its covers and largest slew from
        it; any other point is screened and runs its largest slews.
        """
        self.index.use(self.stored)
        self.take_covers()
        self.set_slopes(self.points)
        for arc in self.arcs:
            record = dict(self.stored["arcs"][arc.name]["refinement"])
            record["worst"] = CellError(**record["worst"])
            self.refinement_step.refinement[arc] = record
        self.take_verdicts()

    def index_entry(self) -> dict:
        """This cell's part of an index file."""
        runs = self.state_runs
        left_out = dict(self.missed)
        search = sorted(self.search_points, key=lambda point: point.name)
        unscreened = [point.name for point in search if point not in runs.screened]
        if unscreened:
            raise CharacterisationError(f"{self.cell.name}: no covers at the search points {unscreened}")

        def labels(arc, states):
            return [arc.states[state].state.label() for state in sorted(states)]

        arcs = {}
        for arc in self.arcs:
            record = dict(self.refinement[arc])
            record["worst"] = dataclasses.asdict(record["worst"])
            arcs[arc.name] = {
                "slews": list(runs.slews[arc]), "loads": list(runs.loads[arc]),
                "states": [state.state.label() for state in arc.states],
                "carried": {edge: labels(arc, runs.carried.get((arc, edge), set())) for edge in EDGES},
                "covers": {point.name: {edge: labels(arc, runs.covers[(point, arc, edge)]) for edge in EDGES}
                           for point in search},
                "verdict": {"left_out": arc.name in left_out, "worst": record["arc_worst"],
                            "text": left_out.get(arc.name, "")},
                "refinement": record}
        return {"index_points": [{"section": point.section, "temperature": point.temperature, "vdd": point.vdd}
                                 for point in runs.index_points],
                "max_capacitance": dict(self.max_capacitance),
                "largest_slew": {point.name: self.index.largest_slew[point] for point in search},
                "arcs": arcs}

    def slowest_own_point(self) -> Point:
        largest = self.index.largest_slew
        return max(self.points, key=lambda point: (largest[point], point))

    def run(self) -> list[CellModel]:
        self.prepare()
        return self.finish()

    def prepare(self) -> None:
        """The index: refined at run time, or read from the stored one."""
        if self.stored is None:
            self.build_index()
            others = [point for point in self.points if point not in self.index.largest_slew]
            if others:
                self.index.largest_slews(others)
        else:
            self.use_index()
            log.info("%s: committed index, index points %s", self.cell.name,
                     " and ".join(point.name for point in self.state_runs.index_points))

    def screen(self) -> None:
        """Covering states of every point that the index set-up did not screen."""
        runs = self.state_runs
        runs.screen([point for point in self.points if point not in runs.screened], self.arcs)

    def finish(self) -> list[CellModel]:
        """Every entry in its covering states, then the models of every point."""
        log.info("%s: tables at every point", self.cell.name)
        self.fill.run()
        capacitance, leakage = self.fill.pins()
        self.reach = self.fill.slew_reach(self.slowest_own_point())

        left_out = {arc_name for arc_name, _ in self.missed}
        log.info("%s: every cell centre at every point", self.cell.name)
        self.judgement = CentreJudgement(self.state_runs, [arc for arc in self.arcs if arc.name not in left_out],
                                         self.points)
        self.judgement.run()
        models = []
        for point in self.points:
            arcs = []
            here = self.judgement.left_out(point)
            for arc in self.arcs:
                if arc.name in left_out or arc.name in here:
                    continue
                tables, states = self.fill.tables(point, arc)
                arcs.append(ArcTables(arc, list(self.slews[arc]), list(self.loads[arc]), tables, states,
                                      self.refinement.get(arc, {})))
            models.append(CellModel(
                cell=self.cell, point=point, arcs=arcs,
                capacitance={pin: capacitance[(point, pin)]
                             for pin in self.cell.inputs + [pin.name for pin in self.cell.outputs if pin.three_state]},
                leakage={when: value for (where, when), value in leakage.items() if where == point},
                max_capacitance=dict(self.max_capacitance), missed=list(self.missed),
                missed_here=[(arc, text) for name, arc, text in self.judgement.missed if name == point.name]))
        return models
