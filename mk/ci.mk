# CPU TABLE OF CI
TESTS += tests/cpu_table_test.sh
