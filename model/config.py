"""The settings of a signoff configuration and of the files that it includes."""

import tomllib
from pathlib import Path


class ConfigError(ValueError):
    pass


def read_settings(config, root):
    """(path, settings) of a configuration and each file it includes, every included file before the file naming it."""
    found, seen = [], set()

    def read(path):
        path = Path(path)
        if path in seen:
            raise ConfigError(f"{path} is included twice")
        seen.add(path)
        try:
            settings = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ConfigError(f"cannot read the configuration {path}: {error}") from error
        includes = settings.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(Path(root) / include)
        found.append((path, settings))

    read(config)
    return found
