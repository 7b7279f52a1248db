# benches/model.py shares its name with the model package, and importing loop or ring puts benches/
# ahead of the repository root on sys.path, so the package is imported before any test module is.
import model  # noqa: F401
