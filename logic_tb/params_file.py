"""Block-run parameters of the logic bench"""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS_FILE = ROOT / "tests" / "cases" / "model_params_tt.json"
GENERATOR = "tools/model_params.py"


def load_block_parameters(path=PARAMS_FILE):
    """The parameters of a file that `make model-params` wrote. A missing or garbled file raises ParameterError,
    and so does a file whose notes.generated_by does not name tools/model_params.py, because only that tool
    writes the tt block runs that the bench is judged on."""
    from model.params import ParameterError, Parameters

    params = Parameters.load(path)
    generator = params.notes.get("generated_by") if isinstance(params.notes, dict) else None
    if not isinstance(generator, str) or GENERATOR not in generator:
        raise ParameterError(f"parameter file {path} does not name its generator {GENERATOR} in "
                             f"notes.generated_by (found {generator!r}); remake it with make model-params")
    return params
