# ngspice runs this through sh -c "exec sh threads.sh", so the parent is ngspice itself
echo "threads = $(ls /proc/$PPID/task | wc -l)"
