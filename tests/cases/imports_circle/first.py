"""First of the two"""

from imports_circle.second import WIDTH

HEIGHT = 2 * WIDTH
