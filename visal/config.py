"""Sign-off configurations"""

import tomllib


class ConfigError(ValueError):
    """A sign-off configuration that cannot be read."""


def read(config):
    """The data of a configuration and the cells it lists, each once and in order."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{config}: {error}") from None
    names = list(data.get("library", {}).get("cells", []))
    names += [entry["name"] for entry in data.get("cell", []) if "name" in entry]
    cells = list(dict.fromkeys(names))
    if not cells:
        raise ConfigError(f"{config} lists no cells")
    return data, cells
