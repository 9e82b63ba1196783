"""Test session set-up"""


def pytest_configure(config):
    config.addinivalue_line("markers", "bench(name): the test reads a signoff sim run of this correlator bench")


# Start the long signoff sim runs first, so they run beside the other tests
def pytest_collection_finish(session):
    for item in session.items:
        for marker in item.iter_markers("bench"):
            item.module.start_bench(marker.args[0])


def pytest_sessionfinish(session):
    for item in session.items:
        if item.get_closest_marker("bench"):
            item.module.stop_benches()
            break
