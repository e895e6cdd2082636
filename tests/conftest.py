# Shared test fixtures

import pytest

# Keep the configuration for the terminal
RUN = {}


def pytest_configure(config):
    RUN["config"] = config


# Show progress on the terminal
# A test's lines travel with its report, so that they reach the terminal from parallel workers too.
# They print when the test ends, below its result.

@pytest.fixture
def report(request):
    def write(text):
        request.node.user_properties.append(("report", text))
    return write


def pytest_runtest_logreport(report):
    config = RUN["config"]
    if report.when != "call" or hasattr(config, "workerinput"):
        return
    terminal = config.pluginmanager.get_plugin("terminalreporter")
    for name, text in report.user_properties:
        if name == "report" and terminal is not None:
            terminal.write_line(f"    {text}")
