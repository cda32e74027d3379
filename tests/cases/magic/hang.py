import time

# Stands in for a Magic run that never ends; the loop is bounded so a broken
# timeout can't hold the test forever.
for _ in range(600):
    time.sleep(0.1)
