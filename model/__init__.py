from model.checks import ModelError
from model.inputs import CornerInputs
from model.phase import step_response
from model.top import plot_noise, run

__all__ = ["CornerInputs", "ModelError", "plot_noise", "run", "step_response"]
