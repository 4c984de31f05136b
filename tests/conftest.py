def pytest_configure(config):
    config.addinivalue_line("markers", "lane: runs the README's main command, a whole lane at tt (make test leaves it out)")
