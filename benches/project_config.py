"""Generated signoff configurations that reuse the library, cells and simulator settings of signoff/dco.toml."""
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def includes(settings):
    names = settings.get("include", [])
    return [names] if isinstance(names, str) else list(names)


def configuration():
    """signoff/dco.toml with the tables of the files it includes, the locked limits apart."""
    settings = tomllib.loads((ROOT / "signoff" / "dco.toml").read_text())
    for name in includes(settings):
        if name.endswith(".limits.toml"):
            continue
        for key, value in tomllib.loads((ROOT / name).read_text()).items():
            if isinstance(value, list):
                settings[key] = settings.get(key, []) + value
            else:
                settings.setdefault(key, value)
    return settings


def bench(settings, name):
    for entry in settings["bench"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"signoff/dco.toml: no bench {name}")


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise SystemExit(f"cannot write {value!r} to TOML")


def toml_table(header, table):
    return [header] + [f"{key} = {toml_value(value)}" for key, value in table.items()] + [""]


def project_settings(settings):
    return [f"include = {toml_value(includes(settings))}", ""]
