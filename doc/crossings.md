# Corner crossings

## Results

<!-- crossings.py writes from here -->
<!-- crossings.py writes up to here -->
