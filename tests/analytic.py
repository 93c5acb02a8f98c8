# ----------------------------------------------------------------------------
# analytic.py
# Switch runs answered from a formula
# ----------------------------------------------------------------------------

from dovet.characterise.worker import EDGES, LeakageRequest, SwitchRequest


class FormulaRunner:
    """Answers switch requests from a formula of pin, state, output edge, slew, load and supply.

    The formula gives (delay, transition); every energy is 1 fJ.
    """

    def __init__(self, kit, model):
        self.header = kit.header
        self.model = model
        self.runs = 0

    def run(self, harness, requests):
        results = []
        for request in requests:
            assert isinstance(request, SwitchRequest)
            slew = request.ramp_rise * (self.header.slew_upper_rise - self.header.slew_lower_rise) \
                / self.header.slew_derate
            load = request.loads[request.output]
            result = {}
            for input_edge, output_edge in zip(EDGES, request.senses):
                delay, transition = self.model(request.pin, request.levels, output_edge, slew, load, request.vdd)
                result[input_edge] = {"edge": output_edge, "delay": delay, "transition": transition,
                                      "energy": 1e-15}
            results.append(result)
            self.runs += 1
        return results


class CellRunner(FormulaRunner):
    """Switch runs from the formula, with 2 fF on every input and 1 nW of leakage."""

    def run(self, harness, requests):
        results = []
        for request in requests:
            if isinstance(request, LeakageRequest):
                results.append({"power": 1e-9})
            elif request.kind == "capacitance":
                results.append({edge: {"capacitance": 2e-15} for edge in request.input_edges})
            else:
                results += self.switch(harness, request)
        return results

    def switch(self, harness, request) -> list:
        return super().run(harness, [request])
